// Logic testbench around the macro model

`timescale 1ns / 1ps

module tb_logic;

    localparam real PERIOD_NS = 10.0;
    localparam real DOUT_VALID_NS = 5.0;
    localparam integer MAX_PRINTED = 40;

    // A short start-up count, so that traffic meets it often
    localparam integer START_EDGES = 6;

    // Pins
    real        VDD = 1.8;
    real        VREF = 1.2;
    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] ADDR = 5'b0;
    logic [7:0] DIN = 8'b0;
    logic       SLEEP = 1'b0;
    logic       LEVEL = 1'b0;
    logic       DROWSY_EN = 1'b1;
    logic       RET_EN = 1'b1;
    wire  [7:0] DOUT;
    wire        STALL;

    islandretentionram #(.START_EDGES (START_EDGES)) dut (
        .VDD (VDD), .VREF (VREF), .CLK (CLK), .RST_N (RST_N), .CE (CE), .WE (WE),
        .ADDR (ADDR), .DIN (DIN), .SLEEP (SLEEP), .LEVEL (LEVEL), .DROWSY_EN (DROWSY_EN),
        .RET_EN (RET_EN), .DOUT (DOUT), .STALL (STALL)
    );

    drowsy_reference #(.START_EDGES (START_EDGES)) reference (
        .clk (CLK), .rst_n (RST_N), .ce (CE), .we (WE), .addr (ADDR), .din (DIN),
        .sleep (SLEEP), .drowsy_en (DROWSY_EN), .ret_en (RET_EN)
    );

    // Tallies
    integer failures = 0;
    integer checks = 0;
    integer data_checks = 0;
    integer reset_unknowns = 0;
    integer resets = 0;
    integer near_resets = 0;
    integer clock_stops = 0;
    integer sleeps = 0;
    integer sleeps_on_held = 0;
    integer single_edge_sleeps = 0;
    integer drowsy_toggles = 0;
    integer level_toggles = 0;
    integer ret_toggles = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_PRINTED)
            $display("%t  FAIL %s", $realtime, what);
        if (failures == MAX_PRINTED)
            $display("further failures are counted, not printed");
    endtask

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok)
            fail(what);
    endtask

    function automatic logic known8(input logic [7:0] value);
        return ^value !== 1'bx;
    endfunction

    // Rows awake through the whole cycle before each edge
    logic [15:0] awake_seen = 16'b0;
    logic [15:0] awake_changed = 16'hffff;
    logic [15:0] ready_rows;
    logic [15:0] awake_before;
    logic [7:0]  d_before;
    logic        sleep_at_edge;
    logic        drowsy_at_edge;
    logic        vddp_changed = 1'b1;
    logic        vddp_ready;
    logic        vddp_before;
    logic        gen_on_before;
    logic        gen_settled;
    logic        awake_steady;
    integer      gen_edges = 0;
    integer      gen_edges_before = 0;
    realtime     edge_time = 0.0;
    realtime     fall_time = -1.0;

    always @(dut.awake) begin
        awake_changed = awake_changed | (dut.awake ^ awake_seen);
        awake_seen = dut.awake;
    end

    always @(dut.vddp_en)
        vddp_changed = 1'b1;

    // Watch GEN_ON against the rails between edges too
    // A reset lowers GEN_ON without an edge, so a controller that moved the
    // rows to VDD only at the next edge would pass the edge checks.
    always @(dut.awake or dut.gen_on) begin
        #0.01;
        check(dut.gen_on === 1'b1 || dut.awake === 16'hffff,
              $sformatf("AWAKE %h with GEN_ON %b between edges", dut.awake, dut.gen_on));
    end

    always @(negedge RST_N) begin
        fall_time = $realtime;
        gen_edges = 0;
    end

    // The rails set at an edge count from that edge, so clear the marks just after it
    always @(posedge CLK) begin
        ready_rows = dut.awake & ~awake_changed;
        awake_before = dut.awake;
        awake_steady = awake_changed == 16'b0;
        vddp_before = dut.vddp_en;
        vddp_ready = dut.vddp_en === 1'b1 && !vddp_changed;

        // Count the edges that find GEN_ON already high
        gen_on_before = dut.gen_on;
        gen_edges_before = gen_edges;
        gen_settled = RET_EN && gen_on_before === 1'b1 && gen_edges >= START_EDGES;
        gen_edges = gen_on_before === 1'b1 ? gen_edges + 1 : 0;

        d_before = dut.d;
        sleep_at_edge = SLEEP;
        drowsy_at_edge = DROWSY_EN;
        edge_time = $realtime;
        #0.05;
        awake_changed = 16'b0;
        vddp_changed = 1'b0;
    end

    // Compare the controller with the reference and the policy's assertions
    task automatic check_edge();
        logic any_access;
        logic reset_after_edge;

        check(dut.awake === reference.awake,
              $sformatf("AWAKE %h, reference %h", dut.awake, reference.awake));
        check(dut.stall === reference.stall,
              $sformatf("controller STALL %b, reference %b", dut.stall, reference.stall));
        check(dut.rowsel === reference.rowsel,
              $sformatf("ROWSEL %h, reference %h", dut.rowsel, reference.rowsel));
        check(dut.rden === reference.rden && dut.wren === reference.wren,
              $sformatf("RDEN WREN %b%b, reference %b%b", dut.rden, dut.wren,
                        reference.rden, reference.wren));
        if (reference.rowsel != 16'b0)
            check(dut.colsel === reference.colsel,
                  $sformatf("COLSEL %b, reference %b", dut.colsel, reference.colsel));
        if (reference.wren)
            check(dut.d === reference.d, $sformatf("D %h, reference %h", dut.d, reference.d));
        check(dut.gen_on === reference.gen_on,
              $sformatf("GEN_ON %b, reference %b", dut.gen_on, reference.gen_on));
        check(dut.vddp_en === reference.vddp_en && dut.iso === reference.iso,
              $sformatf("VDDP_EN ISO %b%b, reference %b%b", dut.vddp_en, dut.iso,
                        reference.vddp_en, reference.iso));

        any_access = (dut.rowsel != 16'b0) || dut.rden || dut.wren;
        check((dut.rowsel & ~ready_rows) == 16'b0,
              $sformatf("ROWSEL %h on a row not awake through the last cycle (awake %h)",
                        dut.rowsel, ready_rows));
        check(!(dut.stall && any_access), "ROWSEL, RDEN or WREN in a stall cycle");
        check(!(sleep_at_edge && awake_before != 16'b0 && dut.awake == 16'b0 && any_access),
              "ROWSEL, RDEN or WREN at a SLEEP edge");
        check((dut.rowsel & ~dut.awake) == 16'b0, "ROWSEL on a row dropped at the same edge");
        check(any_access == ($countones(dut.rowsel) == 1 && (dut.rden ^ dut.wren)),
              $sformatf("ROWSEL %h with RDEN %b WREN %b", dut.rowsel, dut.rden, dut.wren));
        reset_after_edge = !RST_N || fall_time >= edge_time;
        check(!(drowsy_at_edge && gen_settled && !reset_after_edge && $countones(dut.awake) > 1),
              $sformatf("AWAKE %h: more than one row in drowsy mode", dut.awake));

        // Rows on VDD while GEN_ON is low or the start-up count runs
        check(gen_settled || dut.awake === 16'hffff,
              $sformatf("AWAKE %h with RET_EN low, GEN_ON low or %0d of %0d start-up edges",
                        dut.awake, gen_edges_before, START_EDGES));
        check(dut.gen_on === 1'b1 || dut.awake === 16'hffff,
              $sformatf("AWAKE %h with GEN_ON low", dut.awake));
        check(!(gen_on_before === 1'b1 && dut.gen_on === 1'b0) || reset_after_edge
              || (awake_before === 16'hffff && awake_steady),
              "GEN_ON fell before every row had been on VDD for a whole cycle");

        // Periphery rail treated like a row
        check(vddp_ready || !any_access, "ROWSEL, RDEN or WREN without VDDP on through the last cycle");
        check(!(vddp_before === 1'b1 && dut.vddp_en === 1'b0 && any_access),
              "ROWSEL, RDEN or WREN at the edge that gates VDDP");
        check(dut.vddp_en === 1'b1 || dut.iso === 1'b1, "ISO low with VDDP_EN low");
        check(vddp_ready || dut.iso === 1'b1, "ISO released before VDDP was on a whole cycle");
        check(dut.d === d_before || dut.wren || !RST_N || fall_time >= edge_time,
              "D changed without a write");
    endtask

    task automatic check_dout();
        if (known8(reference.dout)) begin
            data_checks++;
            check(DOUT === reference.dout,
                  $sformatf("DOUT %h, expected %h", DOUT, reference.dout));
        end
    endtask

    // One clock cycle: rise, checks, fall
    task automatic clock_edge();
        realtime rise;
        real stall_at;

        CLK = 1'b1;
        rise = $realtime;
        #0.1;
        check_edge();

        stall_at = dut.ctrl_delay_ns + 0.1;
        if (stall_at < DOUT_VALID_NS) begin
            #(stall_at - 0.1);
            if (fall_time < rise)
                check(STALL === reference.stall,
                      $sformatf("STALL pin %b, reference %b", STALL, reference.stall));
            #(DOUT_VALID_NS - stall_at);
        end else begin
            fail("ctrl_delay_ns leaves no room for the STALL check");
            #(DOUT_VALID_NS - 0.1);
        end

        check_dout();
        CLK = 1'b0;
    endtask

    // Count unknown outputs while the reset is held
    task automatic count_reset_unknowns(input logic dout_was_known);
        integer unknown;

        unknown = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            unknown += (dut.awake[bit_index] === 1'bx || dut.awake[bit_index] === 1'bz);
            unknown += (dut.rowsel[bit_index] === 1'bx || dut.rowsel[bit_index] === 1'bz);
        end
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            unknown += (dut.d[bit_index] === 1'bx || dut.d[bit_index] === 1'bz);
            if (dout_was_known)
                unknown += (DOUT[bit_index] === 1'bx || DOUT[bit_index] === 1'bz);
        end
        unknown += (dut.colsel === 1'bx || dut.colsel === 1'bz);
        unknown += (dut.rden === 1'bx || dut.rden === 1'bz);
        unknown += (dut.wren === 1'bx || dut.wren === 1'bz);
        unknown += (dut.stall === 1'bx || dut.stall === 1'bz);
        unknown += (dut.gen_on === 1'bx || dut.gen_on === 1'bz);
        unknown += (dut.vddp_en === 1'bx || dut.vddp_en === 1'bz);
        unknown += (dut.iso === 1'bx || dut.iso === 1'bz);
        unknown += (STALL === 1'bx || STALL === 1'bz);
        if (unknown > 0)
            $display("%t  %0d outputs unknown in reset", $realtime, unknown);
        reset_unknowns += unknown;
    endtask

    // Reset pulse at absolute times, run beside the clock
    task automatic reset_pulse(input realtime fall, input realtime rise_at);
        logic dout_was_known;

        #(fall - $realtime);
        dout_was_known = known8(DOUT);
        RST_N = 1'b0;
        resets++;
        #(rise_at - $realtime);
        count_reset_unknowns(dout_was_known);
        RST_N = 1'b1;
    endtask

    // Stimulus state of the SoC
    integer  seed = 1;
    logic    soc_held = 1'b0;
    logic    last_we = 1'b0;
    logic [4:0] last_addr = 5'b0;
    logic [7:0] last_din = 8'b0;
    realtime reset_fall = -1.0;
    realtime quiet_until = -1.0;

    function automatic integer below(input integer limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic chance(input integer per_mille);
        return below(1000) < per_mille;
    endfunction

    // An edge at time t is in reset or in the synchroniser window
    function automatic logic quiet_edge(input realtime t);
        return t > reset_fall && t <= quiet_until;
    endfunction

    // Follow STALL after an edge: a stalled new request is held by the macro
    task automatic track_held(input logic new_request, input logic sleep_then, input logic quiet);
        if (quiet || !RST_N)
            soc_held = 1'b0;
        else if (STALL !== 1'b1)
            soc_held = 1'b0;
        else if (!soc_held)
            soc_held = new_request && !sleep_then;
    endtask

    task automatic random_pins();
        WE = below(2);
        ADDR = below(32);
        DIN = below(256);
    endtask

    // Schedule a reset near or away from the coming edges
    task automatic random_reset(input realtime next_edge);
        real fall_offset, rise_offset;
        integer kind, cycles;
        realtime rise_at, first_after;

        kind = below(3);
        fall_offset = kind == 0 ? -3.0 : (kind == 1 ? -0.001 * (1 + below(300))
                                                     : 0.001 * (1 + below(300)));
        if (kind != 0)
            near_resets++;
        kind = below(4);
        rise_offset = kind == 0 ? -3.0 : (kind == 1 ? -0.001 * (1 + below(300))
                                         : (kind == 2 ? 0.001 * (1 + below(300)) : 3.0));
        cycles = 1 + below(3);

        reset_fall = next_edge + fall_offset;
        rise_at = next_edge + cycles * PERIOD_NS + rise_offset;
        first_after = rise_offset < 0.0 ? next_edge + cycles * PERIOD_NS
                                           : next_edge + (cycles + 1) * PERIOD_NS;
        quiet_until = first_after + PERIOD_NS;
        fork
            reset_pulse(reset_fall, rise_at);
        join_none
    endtask

    // Random traffic with resets, sleeps, clock stops and mode changes
    task automatic run_random(input integer case_seed, input integer count,
                              input integer p_request, input integer p_write,
                              input integer p_reset, input integer p_sleep,
                              input integer p_stop, input integer p_drowsy,
                              input integer p_level, input integer p_ret);
        logic    new_request;
        logic    sleep_then;
        logic    held_then;
        logic    quiet;
        logic    sleep_taken;
        integer  sleep_left;
        realtime next_edge;

        seed = case_seed;
        sleep_taken = 1'b0;
        sleep_left = 0;
        $display("random traffic: seed %0d, %0d edges", case_seed, count);

        for (int edge_index = 0; edge_index < count; edge_index++) begin
            check_dout();
            next_edge = $realtime + PERIOD_NS - DOUT_VALID_NS - 1.0;

            // Mode pins
            if (chance(p_drowsy)) begin
                DROWSY_EN = !DROWSY_EN;
                drowsy_toggles++;
            end
            if (chance(p_level)) begin
                LEVEL = !LEVEL;
                level_toggles++;
            end
            if (chance(p_ret)) begin
                RET_EN = !RET_EN;
                ret_toggles++;
            end

            // SLEEP, often while a request is held
            if (!SLEEP) begin
                if (chance(soc_held ? 10 * p_sleep : p_sleep)) begin
                    SLEEP = 1'b1;
                    sleep_taken = 1'b0;
                    sleep_left = below(20);
                    sleeps++;
                    if (soc_held)
                        sleeps_on_held++;
                end
            end else if (sleep_taken) begin
                if (sleep_left == 0)
                    SLEEP = 1'b0;
                else
                    sleep_left--;
            end

            // Reset, never over another
            if ($realtime > quiet_until && chance(p_reset))
                random_reset(next_edge);
            quiet = quiet_edge(next_edge);

            // Request: after a stall, none or the same one again
            new_request = 1'b0;
            if (quiet) begin
                CE = 1'b0;
                random_pins();
            end else if (soc_held) begin
                CE = below(2);
                if (!CE)
                    random_pins();
            end else begin
                CE = chance(SLEEP ? p_request / 4 : p_request);
                if (CE) begin
                    new_request = 1'b1;
                    WE = chance(p_write);
                    ADDR = below(2) ? (last_addr & 5'b11110) | below(2) : below(32);
                    DIN = below(256);
                    last_we = WE;
                    last_addr = ADDR;
                    last_din = DIN;
                end else begin
                    random_pins();
                end
            end
            if (soc_held && CE) begin
                WE = last_we;
                ADDR = last_addr;
                DIN = last_din;
            end

            #(next_edge - $realtime);
            sleep_then = SLEEP;
            held_then = soc_held;
            clock_edge();
            track_held(new_request, sleep_then, quiet);

            // Clock stops: right after the edge that put the macro to sleep, or anywhere
            if (sleep_then && !quiet && !sleep_taken && !held_then) begin
                sleep_taken = 1'b1;
                if (below(2) && $realtime > quiet_until) begin
                    single_edge_sleeps++;
                    stop_clock(10.0 + below(1000));
                end
            end else if ($realtime > quiet_until && chance(p_stop)) begin
                stop_clock(1.0 + below(300));
            end
            #1.0;
        end
    endtask

    task automatic stop_clock(input real length_ns);
        clock_stops++;
        #(length_ns);
    endtask

    // Directed commands
    task automatic directed_edge(input logic request, input logic write, input integer address,
                                 input integer data);
        CE = request;
        if (request) begin
            WE = write;
            ADDR = address;
            DIN = data;
        end
        #(PERIOD_NS - DOUT_VALID_NS - 1.0);
        clock_edge();
        #1.0;
        check_dout();
        CE = 1'b0;
    endtask

    task automatic directed_reset();
        realtime next_edge;

        next_edge = $realtime + PERIOD_NS - DOUT_VALID_NS - 1.0;
        reset_fall = next_edge - 3.0;
        quiet_until = next_edge + 3 * PERIOD_NS;
        fork
            reset_pulse(reset_fall, next_edge + 2 * PERIOD_NS - 3.0);
        join_none
        directed_edge(1'b0, 1'b0, 0, 0);
        directed_edge(1'b0, 1'b0, 0, 0);
    endtask

    // Power-up: reset held while the retention rail settles
    task automatic power_up();
        real previous;
        integer waited;

        // Drive RST_N from unknown to low, so the reset is an edge as at power-up
        $display("power-up: RST_N low until VRET settles");
        #1.0;
        RST_N = 1'b0;
        previous = -1.0;
        waited = 0;
        while (waited < 2000 && !(waited >= 2 && dut.vret > 0.2 && dut.vret - previous < 0.001
                                  && previous - dut.vret < 0.001)) begin
            previous = dut.vret;
            #500.0;
            waited++;
        end
        if (waited >= 2000)
            fail($sformatf("VRET did not settle in 1 ms (%.3f V)", dut.vret));
        $display("VRET %.3f V after %0d ns", dut.vret, waited * 500);

        // Release between the first and second edge; two quiet edges follow
        reset_fall = -1.0;
        quiet_until = $realtime + 24.0;
        fork
            reset_pulse($realtime, $realtime + 11.0);
        join_none
        for (int edge_index = 0; edge_index < 3; edge_index++) begin
            #(PERIOD_NS - DOUT_VALID_NS - 1.0);
            clock_edge();
            #1.0;
        end
    endtask

    // Command file from benches/logic.py
    initial begin
        string  path;
        integer file;
        integer fields;
        reg [8*12-1:0] op;
        integer a0, a1, a2, a3, a4, a5, a6, a7, a8, a9;
        logic   done;

        $timeformat(-9, 3, " ns", 12);
        if (!$value$plusargs("commands=%s", path))
            $fatal(1, "no +commands=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        power_up();

        done = 1'b0;
        while (!done) begin
            fields = $fscanf(file, "%s %d %d %d %d %d %d %d %d %d %d\n", op,
                             a0, a1, a2, a3, a4, a5, a6, a7, a8, a9);
            if (fields != 11)
                $fatal(1, "unreadable command line in %s", path);
            case (op)
                "end":    done = 1'b1;
                "random": run_random(a0, a1, a2, a3, a4, a5, a6, a7, a8, a9);
                "reset":  directed_reset();
                "idle":   repeat (a0) directed_edge(1'b0, 1'b0, 0, 0);
                "read":   directed_edge(1'b1, 1'b0, a0, 0);
                "write":  directed_edge(1'b1, 1'b1, a0, a1);
                "repeat": directed_edge(1'b1, WE, ADDR, DIN);
                "sleep":  SLEEP = a0;
                "drowsy": DROWSY_EN = a0;
                "level":  LEVEL = a0;
                "ret":    begin
                    ret_toggles += RET_EN != a0[0];
                    RET_EN = a0[0];
                end
                "stop":   begin
                    stop_clock(a0);
                    check_dout();
                end
                default:  $fatal(1, "unknown command %0s", op);
            endcase
        end
        $fclose(file);
        #20.0;

        $display("edges = %0d", reference.edges);
        $display("checks = %0d", checks);
        $display("data_checks = %0d", data_checks);
        $display("reads = %0d", reference.performed_reads);
        $display("writes = %0d", reference.performed_writes);
        $display("stall_edges = %0d", reference.stall_edges);
        $display("dropped_in_sleep = %0d", reference.dropped);
        $display("resets = %0d", resets);
        $display("near_edge_resets = %0d", near_resets);
        $display("sleeps = %0d", sleeps);
        $display("sleeps_on_held = %0d", sleeps_on_held);
        $display("single_edge_sleeps = %0d", single_edge_sleeps);
        $display("clock_stops = %0d", clock_stops);
        $display("drowsy_toggles = %0d", drowsy_toggles);
        $display("level_toggles = %0d", level_toggles);
        $display("ret_toggles = %0d", ret_toggles);
        $display("gen_starts = %0d", reference.gen_starts);
        $display("vddp_stalls = %0d", reference.vddp_stalls);
        $display("protocol_errors = %0d", reference.protocol_errors);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures + reference.protocol_errors);
        $finish;
    end

endmodule
