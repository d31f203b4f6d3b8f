// Drowsy controller testbench

`timescale 1ns / 1ps

module tb_drowsy_ctrl;

    localparam int START_EDGES = 4;

    logic        clk = 1'b0;
    logic        clock_run = 1'b1;
    logic        rst_n = 1'b1;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [4:0]  addr = 5'b0;
    logic [7:0]  din = 8'b0;
    logic        sleep = 1'b0;
    logic        drowsy_en = 1'b0;
    logic        ret_en = 1'b1;
    logic [15:0] awake;
    logic [15:0] rowsel;
    logic        colsel;
    logic        rden;
    logic        wren;
    logic [7:0]  d;
    logic        stall;
    logic        gen_on;
    logic        vddp_en;
    logic        iso;

    drowsy_ctrl #(.START_EDGES (START_EDGES)) dut (
        .clk (clk), .rst_n (rst_n), .ce (ce), .we (we), .addr (addr), .din (din),
        .sleep (sleep), .drowsy_en (drowsy_en), .ret_en (ret_en), .awake (awake),
        .rowsel (rowsel), .colsel (colsel), .rden (rden), .wren (wren), .d (d), .stall (stall),
        .gen_on (gen_on), .vddp_en (vddp_en), .iso (iso)
    );

    integer failures = 0;
    integer reset_unknowns = 0;
    integer checks = 0;
    integer edges = 0;
    integer performed = 0;
    integer stalls = 0;
    integer dropped = 0;
    integer seed = 20251;

    // Protocol state of the SoC side
    logic        soc_held = 1'b0;
    logic        held_we;
    logic [4:0]  held_addr;
    logic [7:0]  held_din;
    logic        reset_seen = 1'b0;
    logic        drowsy_before = 1'b0;
    logic [15:0] awake_before;
    logic        awake_steady = 1'b0;
    logic        vddp_steady = 1'b0;
    logic        gen_on_before = 1'b0;
    integer      gen_on_edges = 0;
    integer      guard_edges = 0;

    // 100 MHz clock that can stop low
    always begin
        #5;
        if (clock_run)
            clk = ~clk;
        else
            clk = 1'b0;
    end

    // Clear the steady flags on any rail change
    always @(awake)
        awake_steady = 1'b0;

    always @(vddp_en)
        vddp_steady = 1'b0;

    // Count the edges seen with GEN_ON already high
    // Sampled before the controller's registers move, like awake_before.
    always @(posedge clk) begin
        gen_on_before = gen_on === 1'b1;
        if (gen_on_before)
            gen_on_edges = gen_on_edges + 1;
        else
            gen_on_edges = 0;
    end

    always @(negedge rst_n)
        gen_on_edges = 0;

    task automatic check(input logic condition, input string message);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %t: %s (awake=%h rowsel=%h colsel=%b rden=%b wren=%b d=%h stall=%b gen_on=%b vddp_en=%b iso=%b)",
                     $realtime, message, awake, rowsel, colsel, rden, wren, d, stall, gen_on,
                     vddp_en, iso);
        end
    endtask

    function automatic integer ones(input logic [15:0] value);
        integer count = 0;
        for (int i = 0; i < 16; i++)
            count = count + value[i];
        return count;
    endfunction

    // Icarus 13 gets $isunknown wrong on operands wider than 32 bits, so test
    // the XOR reduction instead.
    function automatic logic outputs_known();
        return (^{awake, rowsel, colsel, rden, wren, d, stall, gen_on, vddp_en, iso}) !== 1'bx;
    endfunction

    // Check the access a cycle performed
    task automatic check_access(input logic write, input logic [4:0] address,
                                input logic [7:0] data, input string what);
        check(rowsel == (16'b1 << address[4:1]), {what, ": ROWSEL selects the request's row"});
        check(colsel == address[0], {what, ": COLSEL is ADDR[0]"});
        check(rden == !write && wren == write, {what, ": RDEN/WREN give the request's kind"});
        if (write)
            check(d == data, {what, ": D carries the write data"});
        check(!stall, {what, ": no STALL when performed"});
        performed = performed + 1;
    endtask

    task automatic check_idle(input string what);
        check(rowsel == 16'b0 && !rden && !wren, {what, ": no access"});
    endtask

    // Run one clock edge with a request (or none) and check it
    task automatic cycle(input logic request, input logic write, input logic [4:0] address,
                         input logic [7:0] data);
        logic        request_held;
        logic        steady_at_edge;
        logic        vddp_ready;
        logic        vddp_before;
        logic        gen_on_at_edge;
        logic        ret_en_at_edge;
        logic        retention;
        logic        sleep_edge;
        logic [3:0]  row;
        ce = request;
        we = write;
        addr = address;
        din = data;

        @(posedge clk);
        awake_before = awake;
        steady_at_edge = awake_steady;
        vddp_before = vddp_en;
        vddp_ready = vddp_en && vddp_steady;
        gen_on_at_edge = gen_on;
        ret_en_at_edge = ret_en;
        retention = ret_en && gen_on && guard_edges >= START_EDGES;
        request_held = soc_held;
        sleep_edge = sleep && !request_held;
        #1;
        edges = edges + 1;
        guard_edges = gen_on_edges;
        if (!retention)
            check(awake == 16'hffff, "every row on VDD while RET_EN, GEN_ON or the count holds them");

        // Properties at every edge
        check(outputs_known(), "outputs known");
        for (int i = 0; i < 16; i++)
            if (rowsel[i])
                check(awake_before[i] && steady_at_edge,
                      $sformatf("ROWSEL[%0d] only on a row awake through the previous cycle", i));
        if (stall)
            check_idle("stall cycle");
        check(ones(rowsel) <= 1, "ROWSEL one-hot or zero");
        if (drowsy_en && drowsy_before && retention)
            check(ones(awake) <= 1, "at most one row awake in drowsy mode");

        // Generator and periphery rail
        if (ret_en_at_edge)
            check(gen_on, "GEN_ON high after an edge with RET_EN high");
        else if (gen_on_at_edge && !gen_on)
            check(awake_before == 16'hffff && steady_at_edge,
                  "GEN_ON falls only after every row has been on VDD for a whole cycle");
        else if (!gen_on_at_edge)
            check(!gen_on, "GEN_ON rises only with RET_EN");
        check(vddp_en == !sleep_edge, "VDDP_EN falls exactly at the SLEEP edge");
        check(iso == !(vddp_before && vddp_en), "ISO held until VDDP_EN has been on a whole cycle");

        // Scoreboard of the request
        if (request_held) begin
            check(!request, "SoC issues no request after a holding stall");
            check_access(held_we, held_addr, held_din, "held request");
            soc_held = 1'b0;
        end else if (request && sleep) begin
            check(stall, "request during SLEEP answered with STALL");
            check_idle("request during SLEEP");
            dropped = dropped + 1;
        end else if (request) begin
            row = address[4:1];
            if (awake_before[row] && steady_at_edge && vddp_ready) begin
                check_access(write, address, data, "request to an awake row");
            end else begin
                check(stall, "request to a waking row stalls");
                check_idle("request to a waking row");
                check(awake[row], "stalled request wakes its row");
                soc_held = 1'b1;
                held_we = write;
                held_addr = address;
                held_din = data;
                stalls = stalls + 1;
            end
        end else begin
            check(!stall, "no STALL without a request");
            check_idle("no request");
        end
        if (sleep_edge && retention)
            check(awake == 16'b0, "SLEEP drops every row at an edge with nothing held");

        drowsy_before = drowsy_en;
        awake_steady = 1'b1;
        vddp_steady = 1'b1;
        ce = 1'b0;
    endtask

    task automatic idle(input integer count);
        for (int i = 0; i < count; i++)
            cycle(1'b0, 1'b0, 5'b0, 8'b0);
    endtask

    task automatic read(input logic [4:0] address);
        cycle(1'b1, 1'b0, address, 8'h00);
    endtask

    task automatic write(input logic [4:0] address, input logic [7:0] data);
        cycle(1'b1, 1'b1, address, data);
    endtask

    // Apply an asynchronous reset away from the clock edges
    task automatic reset();
        @(negedge clk);
        #1 rst_n = 1'b0;
        #0.5;
        reset_seen = 1'b1;
        for (int i = 0; i < 16; i++)
            reset_unknowns = reset_unknowns + $isunknown(awake[i]) + $isunknown(rowsel[i]);
        for (int i = 0; i < 8; i++)
            reset_unknowns = reset_unknowns + $isunknown(d[i]);
        reset_unknowns = reset_unknowns + $isunknown(colsel) + $isunknown(rden)
                         + $isunknown(wren) + $isunknown(stall) + $isunknown(gen_on)
                         + $isunknown(vddp_en) + $isunknown(iso);
        check(reset_unknowns == 0, "no unknown output after reset");
        check(awake == 16'hffff && !stall && rowsel == 16'b0 && !rden && !wren,
              "reset puts every row on VDD with no access and no STALL");
        check(!gen_on && !vddp_en && iso, "reset lowers GEN_ON and VDDP_EN and raises ISO");
        @(posedge clk);
        #1;
        check(awake == 16'hffff && !stall && !gen_on, "reset holds through a clock edge");
        @(negedge clk);
        rst_n = 1'b1;

        // Hold CE low through the synchroniser's two edges
        ce = 1'b0;
        repeat (2) begin
            @(posedge clk);
            #1;
            check(awake == 16'hffff && !stall && rowsel == 16'b0 && !rden && !wren && !gen_on,
                  "no access while the reset synchroniser releases");
        end
        @(negedge clk);
        soc_held = 1'b0;
        awake_steady = 1'b0;
        vddp_steady = 1'b0;
        guard_edges = 0;
        drowsy_before = 1'b0;
    endtask

    // Watch for unknown outputs at every time step after reset
    always @(awake or rowsel or colsel or rden or wren or d or stall or gen_on or vddp_en or iso)
        if (reset_seen && !outputs_known()) begin
            #0;
            if (!outputs_known()) begin
                failures = failures + 1;
                $display("FAIL %t: unknown output after reset", $realtime);
            end
        end

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // Reset in active mode with a request at the first edge
        $display("reset in active mode, request at the first edge");
        drowsy_en = 1'b0;
        sleep = 1'b0;
        @(posedge clk);
        reset();
        write(5'd6, 8'h5a);
        check(stall && awake == 16'hffff, "first request stalls and every row wakes");
        idle(1);
        write(5'd7, 8'ha5);
        read(5'd31);
        read(5'd0);
        check(!stall, "no stalls once every row is awake");

        // SLEEP in active mode, release, request at once
        $display("SLEEP in active mode, release, request at once");
        sleep = 1'b1;
        idle(2);
        check(awake == 16'b0, "every row on VRET in SLEEP");
        sleep = 1'b0;
        read(5'd6);
        check(stall && awake == 16'hffff, "request after SLEEP stalls and wakes every row");
        idle(1);
        read(5'd9);
        check(!stall, "active mode performs at once after the wake");

        // DROWSY_EN rising with a request to an awake row
        $display("request at the DROWSY_EN 0->1 edge");
        drowsy_en = 1'b1;
        write(5'd20, 8'h3c);
        check(awake == 16'h0400, "the request's row is the one kept awake");
        read(5'd21);
        check(!stall, "same row again does not stall");

        // Request to another row in drowsy mode
        $display("request to another row in drowsy mode");
        read(5'd2);
        check(stall && awake == 16'h0002, "other row stalls, wakes and drops the previous one");
        idle(1);
        check(awake == 16'h0002, "woken row stays awake after its access");
        idle(3);
        check(awake == 16'h0002, "last row stays awake while idle");
        write(5'd31, 8'hff);
        check(stall && awake == 16'h8000, "row 15 wakes, row 1 drops");
        idle(1);

        // DROWSY_EN 1->0 then 0->1 with no request at the edge
        $display("DROWSY_EN 1->0 and 0->1 without a request");
        drowsy_en = 1'b0;
        idle(1);
        check(awake == 16'hffff, "active mode wakes every row");
        read(5'd31);
        check(!stall, "row of the last access was awake throughout");
        read(5'd12);
        check(!stall, "row woken by the mode change performs");
        drowsy_en = 1'b1;
        idle(1);
        check(awake == 16'h0040, "DROWSY_EN 0->1 keeps only the row of the last access");
        idle(2);

        // SLEEP raised during a stall in drowsy mode
        $display("SLEEP raised during a stall, drowsy mode");
        write(5'd8, 8'h81);
        check(stall && awake == 16'h0010, "stall wakes row 4");
        sleep = 1'b1;
        idle(1);
        check(wren && awake == 16'h0010, "held write completes at the first SLEEP edge");
        idle(1);
        check(awake == 16'b0, "every row on VRET at the second SLEEP edge");
        clock_run = 1'b0;
        #200;
        check(awake == 16'b0 && !rden && !wren, "rows stay on VRET with the clock stopped");
        clock_run = 1'b1;

        // Request while SLEEP is high
        $display("request while SLEEP is high");
        read(5'd8);
        check(stall && awake == 16'b0, "request during SLEEP is dropped with STALL");
        sleep = 1'b0;
        read(5'd8);
        check(stall && awake == 16'h0010, "retried request stalls and wakes its row");
        idle(1);

        // SLEEP raised during a stall in active mode
        $display("SLEEP raised during a stall, active mode");
        drowsy_en = 1'b0;
        sleep = 1'b1;
        idle(2);
        sleep = 1'b0;
        write(5'd1, 8'h11);
        check(stall && awake == 16'hffff, "active stall wakes every row");
        sleep = 1'b1;
        idle(1);
        check(wren && awake == 16'hffff, "held write completes before the rows drop");
        idle(1);
        check(awake == 16'b0, "rows drop at the second SLEEP edge");
        sleep = 1'b0;
        idle(1);
        check(awake == 16'hffff, "release in active mode wakes every row");
        read(5'd1);

        // Reset in drowsy mode
        $display("reset in drowsy mode");
        drowsy_en = 1'b1;
        reset();
        check(awake == 16'hffff, "reset leaves every row on VDD");
        read(5'd3);
        check(stall && awake == 16'hffff && gen_on && vddp_en && iso,
              "first request stalls on VDDP while the count holds every row on VDD");
        idle(1);
        check(rden && !iso, "held read performed once VDDP has been on a cycle");
        idle(START_EDGES - 1);
        check(awake == 16'hffff, "rows stay on VDD through the start-up count");
        idle(1);
        check(awake == 16'h0002, "drowsy mode keeps the last row once the count ends");

        // Retention off in drowsy mode, then SLEEP with every row on VDD
        $display("RET_EN low, SLEEP and a request as SLEEP falls");
        ret_en = 1'b0;
        idle(1);
        check(awake == 16'hffff && gen_on, "RET_EN low wakes every row before GEN_ON falls");
        idle(1);
        check(!gen_on, "GEN_ON falls after a whole cycle with every row on VDD");
        sleep = 1'b1;
        idle(1);
        check(awake == 16'hffff && !vddp_en && iso, "SLEEP gates VDDP and keeps the rows on VDD");
        clock_run = 1'b0;
        #200;
        clock_run = 1'b1;
        sleep = 1'b0;
        write(5'd9, 8'h66);
        check(stall && vddp_en && iso, "first request after SLEEP stalls with every row on VDD");
        idle(1);
        check(wren && !iso, "held write performed, ISO released");

        // Retention back on, count with a stopped clock
        $display("RET_EN high, start-up count across a clock stop");
        ret_en = 1'b1;
        idle(1);
        check(gen_on && awake == 16'hffff, "GEN_ON rises with every row on VDD");
        clock_run = 1'b0;
        #300;
        clock_run = 1'b1;
        check(awake == 16'hffff, "a stopped clock keeps the rows on VDD");
        idle(START_EDGES);
        check(awake == 16'hffff, "rows on VDD until GEN_ON has been high at START_EDGES edges");
        idle(1);
        check(awake == 16'h0010, "drowsy mode keeps the last row once the count ends");

        // Reset in SLEEP, request as SLEEP falls
        $display("reset in SLEEP");
        sleep = 1'b1;
        idle(1);
        check(awake == 16'b0 && !vddp_en, "every row on VRET and VDDP off in SLEEP");
        reset();
        sleep = 1'b0;
        read(5'd9);
        check(stall && awake == 16'hffff, "request after a reset in SLEEP stalls on VDDP");
        idle(1);
        check(rden, "held read performed after the wake cycle");

        // Random traffic under the edge checks
        $display("random traffic");
        for (int n = 0; n < 4000; n++) begin
            if ($urandom(seed) % 100 < 3)
                drowsy_en = ~drowsy_en;
            if ($urandom(seed) % 100 < 2)
                ret_en = ~ret_en;
            if (!soc_held && $urandom(seed) % 100 < 4)
                sleep = ~sleep;
            else if (sleep && $urandom(seed) % 100 < 30)
                sleep = 1'b0;
            if (soc_held)
                idle(1);
            else
                cycle($urandom(seed) % 100 < 70, $urandom(seed) % 2,
                      5'($urandom(seed) % 32), 8'($urandom(seed) % 256));
        end

        $display("edges = %0d, checks = %0d, performed = %0d, stalls = %0d, dropped = %0d",
                 edges, checks, performed, stalls, dropped);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures != 0 || reset_unknowns != 0)
            $fatal(1, "drowsy controller testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
