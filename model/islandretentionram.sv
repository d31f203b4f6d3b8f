// Drowsy retention SRAM, real-number model

`timescale 1ps / 1ps

module islandretentionram (
    input  real        VDD,
    input  real        VREF,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WE,
    input  logic [4:0] ADDR,
    input  logic [7:0] DIN,
    input  logic       SLEEP,
    input  logic       LEVEL,
    input  logic       DROWSY_EN,
    output logic [7:0] DOUT,
    output logic       STALL
);

    // Block figures at the corner; the parameter file replaces them
    real temperature   = 27.0;
    real low_share     = 0.4167;
    real level_step    = 0.1;
    real v_min         = 0.25;
    real wake_tau_ns   = 1.5;
    real drop_tau_ns   = 5.0;
    real access_ns     = 3.0;
    real ctrl_delay_ns = 0.6;

    logic [15:0] awake;
    logic [15:0] rowsel;
    logic        colsel;
    logic        rden;
    logic        wren;
    logic [7:0]  d;
    logic        stall;

    drowsy_ctrl controller (
        .clk (CLK), .rst_n (RST_N), .ce (CE), .we (WE), .addr (ADDR), .din (DIN),
        .sleep (SLEEP), .drowsy_en (DROWSY_EN), .awake (awake), .rowsel (rowsel),
        .colsel (colsel), .rden (rden), .wren (wren), .d (d), .stall (stall)
    );

    always @(stall)
        STALL <= #(ctrl_delay_ns * 1000.0) stall;

    // Retention rail
    real vret;
    always_comb
        vret = VREF * low_share + (LEVEL ? level_step : 0.0);

    // Row rails: each settles exponentially toward VDD or VRET from its last change
    real    vddr [0:15];
    real    rail_start [0:15];
    real    rail_since [0:15];
    logic [7:0] bits [0:31];

    function automatic real rail(input integer row);
        real target, tau;
        target = awake[row] ? VDD : vret;
        tau = (awake[row] ? wake_tau_ns : drop_tau_ns) * 1000.0;
        return target + (rail_start[row] - target) * $exp(-($realtime - rail_since[row]) / tau);
    endfunction

    initial
        for (int row = 0; row < 16; row++) begin
            rail_start[row] = 0.0;
            rail_since[row] = 0.0;
            vddr[row] = 0.0;
        end

    genvar g;
    generate
        for (g = 0; g < 16; g++) begin : rows
            always @(awake[g]) begin
                rail_start[g] = vddr[g];
                rail_since[g] = $realtime;
            end
        end
    endgenerate

    // Rails every nanosecond; a row below V_min loses its bits
    always #1000 begin
        for (int row = 0; row < 16; row++) begin
            vddr[row] = rail(row);
            if (vddr[row] < v_min) begin
                bits[2 * row] = 8'bx;
                bits[2 * row + 1] = 8'bx;
            end
        end
    end

    // Perform the access the controller decoded at this edge
    always @(posedge CLK) begin
        #(ctrl_delay_ns * 1000.0);
        for (int row = 0; row < 16; row++)
            if (rowsel[row]) begin
                if (wren)
                    bits[2 * row + colsel] = d;
                if (rden)
                    DOUT <= #((access_ns - ctrl_delay_ns) * 1000.0) bits[2 * row + colsel];
            end
    end

endmodule
