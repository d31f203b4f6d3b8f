// Controller wrapper for d_cosim

`timescale 1ps / 1ps

// The Icarus shim passes each port as one 32-bit word, so the 47 outputs
// leave through two ports. Ascending ranges keep the order of the SPICE
// vector (its first bit is a port's leftmost bit).
module drowsy_ctrl_cosim #(
    parameter int START_EDGES = 20000
) (
    input  wire [0:19] pins,
    output wire [0:31] rows,
    output wire [0:14] access
);

    wire [15:0] awake;
    wire [15:0] rowsel;
    wire        colsel;
    wire        rden;
    wire        wren;
    wire [7:0]  d;
    wire        stall;
    wire        gen_on;
    wire        vddp_en;
    wire        iso;

    drowsy_ctrl #(
        .START_EDGES (START_EDGES)
    ) controller (
        .clk       (pins[0]),
        .rst_n     (pins[1]),
        .ce        (pins[2]),
        .we        (pins[3]),
        .addr      ({pins[8], pins[7], pins[6], pins[5], pins[4]}),
        .din       ({pins[16], pins[15], pins[14], pins[13],
                     pins[12], pins[11], pins[10], pins[9]}),
        .sleep     (pins[17]),
        .drowsy_en (pins[18]),
        .ret_en    (pins[19]),
        .awake     (awake),
        .rowsel    (rowsel),
        .colsel    (colsel),
        .rden      (rden),
        .wren      (wren),
        .d         (d),
        .stall     (stall),
        .gen_on    (gen_on),
        .vddp_en   (vddp_en),
        .iso       (iso)
    );

    // Map bit i of each bus to SPICE position i
    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : row_bits
            assign rows[i]      = awake[i];
            assign rows[16 + i] = rowsel[i];
        end
        for (i = 0; i < 8; i = i + 1) begin : data_bits
            assign access[3 + i] = d[i];
        end
    endgenerate

    assign access[0]  = colsel;
    assign access[1]  = rden;
    assign access[2]  = wren;
    assign access[11] = stall;
    assign access[12] = gen_on;
    assign access[13] = vddp_en;
    assign access[14] = iso;

endmodule
