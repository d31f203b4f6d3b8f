// Drowsy row controller

`timescale 1ps / 1ps

module drowsy_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic [7:0]  din,
    input  logic        sleep,
    input  logic        drowsy_en,
    output logic [15:0] awake,
    output logic [15:0] rowsel,
    output logic        colsel,
    output logic        rden,
    output logic        wren,
    output logic [7:0]  d,
    output logic        stall
);

    logic       held;
    logic       held_we;
    logic [4:0] held_addr;
    logic [7:0] held_din;
    logic [3:0] last_row;

    logic        request;
    logic        request_we;
    logic [4:0]  request_addr;
    logic [7:0]  request_din;
    logic [3:0]  request_row;
    logic [15:0] request_onehot;
    logic [15:0] last_onehot;
    logic        row_ready;
    logic        perform;
    logic        hold_next;
    logic        stall_next;
    logic [15:0] awake_next;
    logic [1:0]  reset_sync;
    logic        rst_n_sync;

    // Release reset two edges after RST_N rises
    // Asserted at once, released through two flops, so a RST_N edge near CLK
    // cannot leave half of the registers in reset. CE must be 0 at those edges.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n_sync = reset_sync[1];

    // Pick the held request over the pins
    always_comb begin
        if (held) begin
            request      = 1'b1;
            request_we   = held_we;
            request_addr = held_addr;
            request_din  = held_din;
        end else begin
            request      = ce;
            request_we   = we;
            request_addr = addr;
            request_din  = din;
        end
    end

    assign request_row    = request_addr[4:1];
    assign request_onehot = 16'b1 << request_row;
    assign last_onehot    = 16'b1 << last_row;

    // Look up the row's rail before the request mux
    // The pins settle late, so the held row's lookup runs from its flops in
    // parallel and the pins pass one mux less.
    assign row_ready = held ? awake[held_addr[4:1]] : awake[addr[4:1]];

    // Decide perform, stall and the next rails
    // A request made while SLEEP is high is dropped, but a held one still
    // completes, so SLEEP takes effect only at an edge with nothing held.
    // No row wakes at that edge, and drowsy mode keeps only the held row.
    always_comb begin
        perform    = 1'b0;
        hold_next  = 1'b0;
        stall_next = 1'b0;
        awake_next = awake;

        if (sleep && !held) begin
            stall_next = ce;
            awake_next = 16'b0;
        end else if (sleep) begin
            perform   = row_ready;
            hold_next = !row_ready;
            stall_next = !row_ready;
            if (drowsy_en)
                awake_next = awake & request_onehot;
        end else begin
            perform    = request && row_ready;
            hold_next  = request && !row_ready;
            stall_next = hold_next;
            if (drowsy_en)
                awake_next = request ? request_onehot : (awake & last_onehot);
            else
                awake_next = 16'hffff;
        end
    end

    // Register rails, held request and STALL
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            awake     <= 16'b0;
            stall     <= 1'b0;
            held      <= 1'b0;
            held_we   <= 1'b0;
            held_addr <= 5'b0;
            held_din  <= 8'b0;
            last_row  <= 4'b0;
        end else begin
            awake <= awake_next;
            stall <= stall_next;
            held  <= hold_next;

            // Load the pins at every edge with nothing held
            // Only a held request reads these flops, so loading them also at
            // edges that perform keeps the row lookup off their enable.
            if (!held) begin
                held_we   <= we;
                held_addr <= addr;
                held_din  <= din;
            end
            if (perform || hold_next)
                last_row <= request_row;
        end
    end

    // Register the decoded access
    // ROWSEL is decoded ahead of its flops, so CLK to ROWSEL is one
    // clock-to-q and a stall or SLEEP edge loads zeros.
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            rowsel <= 16'b0;
            rden   <= 1'b0;
            wren   <= 1'b0;
            colsel <= 1'b0;
            d      <= 8'b0;
        end else begin
            rowsel <= perform ? request_onehot : 16'b0;
            rden   <= perform && !request_we;
            wren   <= perform && request_we;
            if (perform)
                colsel <= request_addr[0];
            if (perform && request_we)
                d <= request_din;
        end
    end

endmodule
