// Controller wrapper for d_cosim

`timescale 1ps / 1ps

// The Icarus shim passes each port as one 32-bit word, so the 44 outputs
// leave through two ports. Ascending ranges keep the order of the SPICE
// vector (its first bit is a port's leftmost bit).
module drowsy_ctrl_cosim (
    input  wire [0:18] pins,
    output wire [0:31] rows,
    output wire [0:11] access
);

    wire [15:0] awake;
    wire [15:0] rowsel;
    wire        colsel;
    wire        rden;
    wire        wren;
    wire [7:0]  d;
    wire        stall;

    drowsy_ctrl controller (
        .clk       (pins[0]),
        .rst_n     (pins[1]),
        .ce        (pins[2]),
        .we        (pins[3]),
        .addr      ({pins[8], pins[7], pins[6], pins[5], pins[4]}),
        .din       ({pins[16], pins[15], pins[14], pins[13],
                     pins[12], pins[11], pins[10], pins[9]}),
        .sleep     (pins[17]),
        .drowsy_en (pins[18]),
        .awake     (awake),
        .rowsel    (rowsel),
        .colsel    (colsel),
        .rden      (rden),
        .wren      (wren),
        .d         (d),
        .stall     (stall)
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

endmodule
