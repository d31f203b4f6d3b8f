// Drowsy policy reference

`timescale 1ns / 1ps

// Predicts the controller's registers and the macro's read data from the pins
// alone. The array takes no strobe in this build (its timing chain starts from
// a fixed delay after CLK), so there is no strobe to predict.
module drowsy_reference #(
    parameter real ACCESS_WINDOW_NS = 5.0,
    parameter int  START_EDGES = 6
) (
    input logic       clk,
    input logic       rst_n,
    input logic       ce,
    input logic       we,
    input logic [4:0] addr,
    input logic [7:0] din,
    input logic       sleep,
    input logic       drowsy_en,
    input logic       ret_en
);

    // Predicted state after the last edge
    logic [15:0] awake = 16'hffff;
    logic [15:0] rowsel = 16'b0;
    logic        colsel = 1'b0;
    logic        rden = 1'b0;
    logic        wren = 1'b0;
    logic [7:0]  d = 8'b0;
    logic        stall = 1'b0;
    logic        gen_on = 1'b0;
    logic        vddp_en = 1'b0;
    logic        iso = 1'b1;

    // Edges that found GEN_ON already high, counted up to START_EDGES
    integer      gen_edges = 0;

    logic        held = 1'b0;
    logic        held_we;
    logic [4:0]  held_addr;
    logic [7:0]  held_din;

    // The policy text leaves the last-accessed row open until the first
    // access after reset. The reference takes row 0, which the datasheet states.
    logic [3:0]  last_row = 4'd0;

    // Edges still to pass before the synchroniser releases the controller
    integer      window = 2;

    // Scoreboard of the array and the expected DOUT (x where unknown)
    logic [7:0]  memory [0:31];
    logic [7:0]  dout = 8'bx;

    integer      protocol_errors = 0;
    integer      edges = 0;
    integer      performed_reads = 0;
    integer      performed_writes = 0;
    integer      stall_edges = 0;
    integer      dropped = 0;
    integer      gen_starts = 0;
    integer      vddp_stalls = 0;

    // The last performed access, so a reset inside it can spoil its result
    realtime     access_time = -1000.0;
    logic        access_write = 1'b0;
    logic [4:0]  access_addr = 5'b0;
    logic        access_valid = 1'b0;

    initial
        for (int word = 0; word < 32; word++)
            memory[word] = 8'bx;

    function automatic logic [15:0] row_bit(input logic [3:0] row);
        return 16'b1 << row;
    endfunction

    task automatic protocol_error(input string what);
        protocol_errors++;
        $display("%t  protocol error of the stimulus: %s", $realtime, what);
    endtask

    // Reset: every row on VDD, the generator and VDDP off, no request held
    // An access cut by the reset inside its cycle has an unknown result.
    always @(negedge rst_n) begin
        if (access_valid && $realtime - access_time < ACCESS_WINDOW_NS) begin
            if (access_write)
                memory[access_addr] = 8'bx;
            else
                dout = 8'bx;
        end
        access_valid = 1'b0;
        awake = 16'hffff;
        gen_on = 1'b0;
        gen_edges = 0;
        vddp_en = 1'b0;
        iso = 1'b1;
        rowsel = 16'b0;
        rden = 1'b0;
        wren = 1'b0;
        stall = 1'b0;
        held = 1'b0;
        last_row = 4'd0;
        window = 2;
    end

    // Apply the policy at each CLK rise
    always @(posedge clk) begin
        logic        request;
        logic        request_we;
        logic [4:0]  request_addr;
        logic [7:0]  request_din;
        logic [3:0]  row;
        logic        perform;
        logic [15:0] awake_next;
        logic        settled;
        logic        sleep_now;
        logic        vddp_next;

        edges++;
        access_valid = 1'b0;

        if (!rst_n) begin
            if (ce)
                protocol_error("request while RST_N is low");
        end else if (window > 0) begin
            window--;
            if (ce)
                protocol_error("request inside the two edges after RST_N rose");
        end else begin
            // Take the held request ahead of the pins
            request = held || ce;
            request_we = held ? held_we : we;
            request_addr = held ? held_addr : addr;
            request_din = held ? held_din : din;
            row = request_addr[4:1];

            // Rows may leave VDD only with RET_EN high and a settled generator
            settled = ret_en && gen_on && gen_edges >= START_EDGES;
            sleep_now = sleep && !held;
            if (held && ce && (we != held_we || addr != held_addr || (we && din != held_din)))
                protocol_error("new request at the edge after a stall");

            perform = 1'b0;
            awake_next = awake;
            stall = 1'b0;

            if (sleep_now) begin
                // SLEEP drops every row; a request is refused with STALL
                awake_next = 16'b0;
                stall = ce;
                if (ce)
                    dropped++;
            end else begin
                // Perform only on a row awake, and VDDP on, through the whole last cycle
                if (request) begin
                    perform = awake[row] && vddp_en;
                    stall = !perform;
                    last_row = row;
                    if (awake[row] && !vddp_en)
                        vddp_stalls++;
                end

                // Rails: no row wakes while SLEEP is high, and drowsy mode
                // still keeps one row
                if (sleep)
                    awake_next = drowsy_en ? awake & row_bit(row) : awake;
                else if (!drowsy_en)
                    awake_next = 16'hffff;
                else if (request)
                    awake_next = row_bit(row);
                else
                    awake_next = awake & row_bit(last_row);
            end

            // Retention off, GEN_ON low or the start-up count running: all on VDD
            if (!settled)
                awake_next = 16'hffff;

            // Hold a stalled request for the next edge
            if (stall && !sleep_now) begin
                held = 1'b1;
                held_we = request_we;
                held_addr = request_addr;
                held_din = request_din;
            end else begin
                held = 1'b0;
            end

            if (stall)
                stall_edges++;

            // Decoded access and the array
            rowsel = perform ? row_bit(row) : 16'b0;
            rden = perform && !request_we;
            wren = perform && request_we;
            if (perform)
                colsel = request_addr[0];
            if (perform && request_we) begin
                d = request_din;
                memory[request_addr] = request_din;
                performed_writes++;
            end
            if (perform && !request_we) begin
                dout = memory[request_addr];
                performed_reads++;
            end
            if (perform) begin
                access_valid = 1'b1;
                access_time = $realtime;
                access_write = request_we;
                access_addr = request_addr;
            end

            // Generator: on with RET_EN, off once every row has sat on VDD a cycle
            if (ret_en) begin
                if (!gen_on)
                    gen_starts++;
                gen_edges = gen_on ? (gen_edges < START_EDGES ? gen_edges + 1 : gen_edges) : 0;
                gen_on = 1'b1;
            end else if (gen_on && awake == 16'hffff) begin
                gen_on = 1'b0;
                gen_edges = 0;
            end else if (gen_on) begin
                gen_edges = gen_edges < START_EDGES ? gen_edges + 1 : gen_edges;
            end

            // Periphery rail: off from the SLEEP edge, isolated until on a whole cycle
            vddp_next = !sleep_now;
            iso = !(vddp_en && vddp_next);
            vddp_en = vddp_next;

            awake = awake_next;
        end
    end

endmodule
