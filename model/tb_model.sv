// Model figures on a short stimulus

`timescale 1ps / 1ps

module tb_model;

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

    int  errors = 0;
    real wake_start, wake_ns;

    // Start-up count of the co-simulated controller image (make rtl)
    islandretentionram #(.START_EDGES (2)) dut (
        .VDD (vdd), .VREF (vref), .CLK (clk), .RST_N (rst_n), .CE (ce), .WE (we), .ADDR (addr),
        .DIN (din), .SLEEP (sleep), .LEVEL (level), .DROWSY_EN (drowsy_en), .RET_EN (ret_en),
        .DOUT (dout), .STALL (stall)
    );

    always #5000 clk = ~clk;

    function automatic logic [7:0] pattern(input int word);
        return 8'h5a ^ (8'(word) * 8'd37);
    endfunction

    // Issue one request and wait until it is performed and, for a read, DOUT is valid
    task automatic request(input logic write, input int word, output logic [7:0] data);
        realtime performed;
        @(negedge clk);
        ce = 1'b1;
        we = write;
        addr = 5'(word);
        din = pattern(word);
        @(posedge clk);
        performed = $realtime;
        #(dut.ctrl_delay_ns * 1000.0 + 100.0);
        ce = 1'b0;
        if (stall) begin
            @(posedge clk);
            performed = $realtime;
        end
        #(performed + dut.access_ns * 1000.0 + 100.0 - $realtime);
        data = dout;
    endtask

    // Measure the wake of a row from its AWAKE edge to 50 mV under VDD
    initial begin
        wake_ns = -1.0;
        wait (rst_n === 1'b1);
        @(posedge dut.awake[3]);
        wake_start = $realtime;
        while (dut.vddr[3] < vdd - 0.05)
            #100;
        wake_ns = ($realtime - wake_start) / 1000.0;
    end

    initial begin
        logic [7:0] data;

        // corner supply and reference from the parameter file
        #1;
        vdd = dut.supply_v;
        vref = dut.vref_v;
        $display("model: corner at %.1f C, VDD %.3f V", dut.temperature, vdd);

        // reset, then two idle edges for the synchroniser
        repeat (2) @(posedge clk);
        #1000 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // write every word and read it back under the drowsy policy
        for (int word = 0; word < 32; word++)
            request(1'b1, word, data);
        for (int word = 0; word < 32; word++) begin
            request(1'b0, word, data);
            if (data !== pattern(word)) begin
                errors++;
                $display("model: word %0d reads %h, wrote %h", word, data, pattern(word));
            end
        end
        $display("model: %0d reads, %0d writes, %0d wakes, %0d drops", dut.reads, dut.writes,
                 dut.wakes, dut.drops);

        // sleep at the low level until the rail has settled
        @(negedge clk) sleep = 1'b1;
        repeat (2) @(posedge clk);
        #20_000_000;
        $display("low_model_vret_v = %.6f", dut.vret);
        $display("rails_model_nw = %.6f", dut.array_power_w * 1e9);
        $display("bitline_model_nw = %.6f", dut.bitline_power_w * 1e9);
        $display("leak_model_nw = %.6f", (dut.array_power_w + dut.bitline_power_w) * 1e9);
        $display("standby_model_nw = %.6f", dut.supply_power_w * 1e9);

        // every row awake
        @(negedge clk);
        sleep = 1'b0;
        drowsy_en = 1'b0;
        repeat (2) @(posedge clk);
        #2_000_000;
        $display("active_rails_model_nw = %.6f", dut.array_power_w * 1e9);
        $display("active_bitline_model_nw = %.6f", dut.bitline_power_w * 1e9);

        // data kept through the sleep
        for (int word = 0; word < 32; word++) begin
            request(1'b0, word, data);
            if (data !== pattern(word))
                errors++;
        end
        $display("wake_model_ns = %.4f", wake_ns);
        $display("model_read_errors = %0d", errors);
        $finish;
    end

endmodule
