// Drowsy row controller

`timescale 1ps / 1ps

module drowsy_ctrl #(
    parameter int START_EDGES = 20000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic [7:0]  din,
    input  logic        sleep,
    input  logic        drowsy_en,
    input  logic        ret_en,
    output logic [15:0] awake,
    output logic [15:0] rowsel,
    output logic        colsel,
    output logic        rden,
    output logic        wren,
    output logic [7:0]  d,
    output logic        stall,
    output logic        gen_on,
    output logic        vddp_en,
    output logic        iso
);

    localparam int COUNT_BITS = START_EDGES > 1 ? $clog2(START_EDGES + 1) : 1;
    localparam logic [COUNT_BITS-1:0] COUNT_DONE = COUNT_BITS'(START_EDGES);

    logic       held;
    logic       held_we;
    logic [4:0] held_addr;
    logic [7:0] held_din;
    logic [3:0] last_row;
    logic [COUNT_BITS-1:0] start_count;
    logic [15:0] asleep;
    logic       iso_n;

    logic        request;
    logic        request_we;
    logic [4:0]  request_addr;
    logic [7:0]  request_din;
    logic [3:0]  request_row;
    logic [15:0] request_onehot;
    logic [15:0] last_onehot;
    logic        row_ready;
    logic        sleep_edge;
    logic        rows_on_vdd;
    logic        perform;
    logic        hold_next;
    logic        stall_next;
    logic [15:0] awake_next;
    logic        gen_on_next;
    logic [COUNT_BITS-1:0] start_count_next;
    logic        vddp_en_next;
    logic        iso_next;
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

    // Hold AWAKE and ISO inverted
    // Both reset high, and the kit's set flops (dfstp) are about 0.3 ns slower
    // from CLK than its reset flops. Their registers therefore hold the inverse.
    assign awake = ~asleep;
    assign iso   = !iso_n;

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
    // parallel and the pins pass one mux less. VDDP counts like the row's rail.
    assign row_ready = vddp_en & (held ? awake[held_addr[4:1]] : awake[addr[4:1]]);

    // Keep every row on VDD without a settled generator
    // RET_EN low, GEN_ON low or a start-up count still running all pin the
    // rows to VDD, whatever SLEEP and DROWSY_EN ask for.
    assign rows_on_vdd = !ret_en || !gen_on || start_count != COUNT_DONE;

    assign sleep_edge = sleep && !held;

    // Decide perform, stall and the next rails
    // A request made while SLEEP is high is dropped, but a held one still
    // completes, so SLEEP takes effect only at an edge with nothing held.
    // No row wakes at that edge, and drowsy mode keeps only the held row.
    always_comb begin
        perform    = 1'b0;
        hold_next  = 1'b0;
        stall_next = 1'b0;
        awake_next = awake;

        if (sleep_edge) begin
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

        if (rows_on_vdd)
            awake_next = 16'hffff;
    end

    // Run the generator and its start-up count
    // GEN_ON falls only at an edge where every row has already been on VDD
    // through the whole cycle before it. The count holds the edges seen with
    // GEN_ON already high and stops at START_EDGES.
    always_comb begin
        gen_on_next = ret_en || (gen_on && awake != 16'hffff);

        if (!gen_on || !gen_on_next)
            start_count_next = '0;
        else if (start_count != COUNT_DONE)
            start_count_next = start_count + 1'b1;
        else
            start_count_next = start_count;
    end

    // Gate the periphery rail at the SLEEP edge
    // ISO is released only at an edge after which VDDP_EN has been on through
    // a whole cycle, which is the first edge that can perform a request.
    assign vddp_en_next = !sleep_edge;
    assign iso_next     = !(vddp_en && vddp_en_next);

    // Register rails, held request, supplies and STALL
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            asleep      <= 16'b0;
            stall       <= 1'b0;
            held        <= 1'b0;
            held_we     <= 1'b0;
            held_addr   <= 5'b0;
            held_din    <= 8'b0;
            last_row    <= 4'b0;
            gen_on      <= 1'b0;
            start_count <= '0;
            vddp_en     <= 1'b0;
            iso_n       <= 1'b0;
        end else begin
            asleep      <= ~awake_next;
            stall       <= stall_next;
            held        <= hold_next;
            gen_on      <= gen_on_next;
            start_count <= start_count_next;
            vddp_en     <= vddp_en_next;
            iso_n       <= !iso_next;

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
