// Energy per cycle against access ratio

`timescale 1ps / 1ps

module tb_energy;

    localparam int BURST = 8;

    real        vdd = 1.8;
    real        vref = 1.2;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ce = 1'b0;
    logic       we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic       sleep = 1'b0;
    logic       level = 1'b0;
    logic       drowsy_en = 1'b1;
    logic       ret_en = 1'b1;
    logic [7:0] dout;
    logic       stall;

    // Start-up count of the co-simulated controller image (make rtl)
    islandretentionram #(.START_EDGES (2)) dut (
        .VDD (vdd), .VREF (vref), .CLK (clk), .RST_N (rst_n), .CE (ce), .WE (we), .ADDR (addr),
        .DIN (din), .SLEEP (sleep), .LEVEL (level), .DROWSY_EN (drowsy_en), .RET_EN (ret_en),
        .DOUT (dout), .STALL (stall)
    );

    always #5000 clk = ~clk;

    // Count clock cycles from the start of the measurement
    int  cycles = 0;
    logic counting = 1'b0;
    always @(posedge clk)
        if (counting)
            cycles++;

    // Issue one request and wait until it is performed
    task automatic request(input logic write, input logic [4:0] where, input logic [7:0] data);
        @(negedge clk);
        ce = 1'b1;
        we = write;
        addr = where;
        din = data;
        @(posedge clk);
        #(dut.ctrl_delay_ns * 1000.0 + 100.0);
        ce = 1'b0;
        if (stall)
            @(posedge clk);
    endtask

    initial begin
        real ratio, start_energy, start_leakage, start_excess, energy, leakage;
        int  total_cycles, gap, seed, accesses, policy, retention;
        logic [31:0] draw;

        if (!$value$plusargs("ratio=%f", ratio))
            $fatal(1, "tb_energy: +ratio=R is missing");
        if (!$value$plusargs("cycles=%d", total_cycles))
            $fatal(1, "tb_energy: +cycles=N is missing");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("drowsy=%d", policy))
            policy = 1;
        if (!$value$plusargs("retention=%d", retention))
            retention = 1;
        if (!(ratio > 0.0 && ratio <= 1.0))
            $fatal(1, "tb_energy: ratio %f is not in (0, 1]", ratio);

        // corner supply and reference from the parameter file
        #1;
        vdd = dut.supply_v;
        vref = dut.vref_v;
        drowsy_en = policy[0];
        ret_en = retention[0];
        gap = $rtoi(BURST / ratio) - BURST;
        $display("tb_energy: ratio %.4f, bursts of %0d, %0d idle cycles between, drowsy %0d, retention %0d",
                 ratio, BURST, gap, policy, retention);

        // reset, two idle edges, and every word written once
        repeat (2) @(posedge clk);
        #1000 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        for (int word = 0; word < 32; word++)
            request(1'b1, 5'(word), 8'(word));
        repeat (20) @(posedge clk);

        // bursts of random requests, asleep between them in drowsy mode
        @(negedge clk);
        start_energy = dut.energy_j;
        start_leakage = dut.leakage_energy_j;
        start_excess = dut.vret_excess_vs;
        counting = 1'b1;
        accesses = 0;
        while (cycles < total_cycles) begin
            sleep = 1'b0;
            for (int k = 0; k < BURST; k++) begin
                draw = $random(seed);
                request(draw[8], draw[4:0], draw[16:9]);
                accesses++;
            end
            if (gap > 0) begin
                @(negedge clk);
                sleep = policy[0];
                repeat (gap) @(negedge clk);
            end
        end
        counting = 1'b0;
        #1;

        energy = dut.energy_j - start_energy;
        leakage = dut.leakage_energy_j - start_leakage;
        $display("accesses = %0d", accesses);
        $display("cycles = %0d", cycles);
        $display("access_ratio = %.6f", real'(accesses) / cycles);
        $display("energy_per_cycle_pj = %.6f", energy / cycles * 1e12);
        $display("leakage_per_cycle_pj = %.6f", leakage / cycles * 1e12);
        $display("vret_excess_mean_mv = %.4f", (dut.vret_excess_vs - start_excess) / (cycles * 10e-9) * 1e3);
        $display("wakes = %0d", dut.wakes);

        // power at rest after 20 us in the state between bursts
        @(negedge clk);
        sleep = policy[0];
        repeat (2000) @(negedge clk);
        $display("rest_power_nw = %.6f", (dut.supply_power_w + dut.periphery_power_w) * 1e9);
        $display("rest_generator_on = %0d", dut.gen_on);
        $display("rest_vddp_on = %0d", dut.vddp_en);
        $finish;
    end

endmodule
