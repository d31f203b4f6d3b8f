// Model on a recorded pin stream

`timescale 1ps / 1ps

module tb_traffic;

    localparam int EDGES_MAX = 4096;

    real        vdd = 1.8;
    real        vref = 1.2;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ce = 1'b0;
    logic       we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic       sleep = 1'b0;
    logic       level = 1'b0;
    logic       drowsy_en = 1'b0;
    logic       ret_en = 1'b1;
    logic [7:0] dout;
    logic       stall;

    // Start-up count of the co-simulated controller image (make rtl)
    islandretentionram #(.START_EDGES (2)) dut (
        .VDD (vdd), .VREF (vref), .CLK (clk), .RST_N (rst_n), .CE (ce), .WE (we), .ADDR (addr),
        .DIN (din), .SLEEP (sleep), .LEVEL (level), .DROWSY_EN (drowsy_en), .RET_EN (ret_en),
        .DOUT (dout), .STALL (stall)
    );

    real edge_ns [0:EDGES_MAX-1];
    logic [18:0] pins [0:EDGES_MAX-1];
    int  edges = 0;
    real start_ns, stop_ns;

    // Read the stream: an edge time, then RST_N CE WE A0-A4 DI0-DI7 SLEEP LEVEL DROWSY_EN
    task automatic read_stream(input string path);
        int    fd, fields;
        string line, first, rest;
        int    v [0:18];
        real   at;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tb_traffic: cannot open stream %s", path);
        while ($fgets(line, fd) != 0) begin
            fields = $sscanf(line, "%s", first);
            if (fields <= 0 || first.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%f %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %s", at,
                             v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10], v[11],
                             v[12], v[13], v[14], v[15], v[16], v[17], v[18], rest);
            if (fields != 20 || edges == EDGES_MAX)
                $fatal(1, "tb_traffic: cannot read '%s'", line);
            edge_ns[edges] = at;
            for (int k = 0; k < 19; k++)
                pins[edges][k] = v[k][0];
            edges++;
        end
        $fclose(fd);
        if (edges == 0)
            $fatal(1, "tb_traffic: %s holds no edge", path);
    endtask

    // Sample VRET every half nanosecond inside the window
    real vret_sum = 0.0;
    real vret_peak = 0.0;
    real header_start, energy_start;
    int  samples = 0;
    initial begin
        wait (edges > 0);
        #(start_ns * 1000.0 - $realtime);
        header_start = dut.header_energy_j;
        energy_start = dut.energy_j;
        while ($realtime < stop_ns * 1000.0) begin
            vret_sum += dut.vret;
            if (dut.vret > vret_peak)
                vret_peak = dut.vret;
            samples++;
            #500;
        end
    end

    initial begin
        string path;

        if (!$value$plusargs("stream=%s", path))
            $fatal(1, "tb_traffic: +stream=FILE is missing");
        if (!$value$plusargs("start_ns=%f", start_ns) || !$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "tb_traffic: +start_ns and +stop_ns are missing");
        read_stream(path);
        #1;
        vdd = dut.supply_v;
        vref = dut.vref_v;
        #999 rst_n = 1'b0;

        // replay every edge: pins 2.5 ns ahead, then the clock's high phase
        for (int k = 0; k < edges; k++) begin
            #(edge_ns[k] * 1000.0 - 2500.0 - $realtime);
            {drowsy_en, level, sleep} = {pins[k][18], pins[k][17], pins[k][16]};
            din = pins[k][15:8];
            addr = pins[k][7:3];
            {we, ce, rst_n} = {pins[k][2], pins[k][1], pins[k][0]};
            #2500 clk = 1'b1;
            #5000 clk = 1'b0;
        end
        #(stop_ns * 1000.0 - $realtime);

        $display("model_vret_mean_mv = %.4f", vret_sum / samples * 1e3);
        $display("model_vret_peak_mv = %.4f", vret_peak * 1e3);
        $display("model_header_uw = %.6f", (dut.header_energy_j - header_start) / ((stop_ns - start_ns) * 1e-9) * 1e6);
        $display("model_energy_uw = %.6f", (dut.energy_j - energy_start) / ((stop_ns - start_ns) * 1e-9) * 1e6);
        $display("model_wakes = %0d", dut.wakes);
        $display("model_reads = %0d", dut.reads);
        $display("model_writes = %0d", dut.writes);
        $finish;
    end

endmodule
