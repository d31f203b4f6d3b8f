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

    localparam int ROWS = 16;
    localparam int LEAK_ROWS_MAX = 16;
    localparam int RECOVERY_MAX = 16;
    localparam real TICK_PS = 1000.0;

    // Block figures at tt, 1.8 V, 27 C, so that a logic testbench runs without a
    // parameter file. A +params=FILE plusarg replaces them with the model bench's figures.
    real temperature    = 27.0;
    real supply_v       = 1.8;
    real vref_v         = 1.2;
    real vret_low_v     = 0.4998;
    real vret_high_v    = 0.5999;
    real generator_low_w  = 4.3e-7;
    real generator_high_w = 4.3e-7;
    real c_row_f        = 62.0e-15;
    real c_vret_f       = 10.5e-12;
    real wake_ns        = 2.0;
    real drop_tau_ns    = 1.0;
    real v_min_v        = 0.12;
    real e_read_j       = 0.3e-12;
    real e_write_j      = 0.6e-12;
    real e_wake_j       = 0.15e-12;
    real e_drop_j       = 0.01e-12;
    real access_ns      = 4.49;
    real ctrl_delay_ns  = 0.6;

    // One row's leakage currents against temperature: header, VRET switch and bitlines,
    // awake, drowsy at the low level and drowsy at the high level
    int  leak_rows = 1;
    real leak_temperature [0:LEAK_ROWS_MAX-1];
    real leak_current [0:LEAK_ROWS_MAX-1][0:8];

    // Generator pull-down current against the rail's excess over its level
    int  recovery_points = 2;
    real recovery_excess_v [0:RECOVERY_MAX-1];
    real recovery_current_a [0:RECOVERY_MAX-1];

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

    // Rails, data and the figures that testbenches read
    real vret;
    real vddr [0:ROWS-1];
    real rail_start [0:ROWS-1];
    real rail_since [0:ROWS-1];
    logic [ROWS-1:0] awake_seen;
    logic [7:0] bits [0:31];

    real array_power_w;
    real bitline_power_w;
    real supply_power_w;
    real energy_j;
    int  reads, writes, wakes, drops;

    real last_update;
    real leak_now [0:8];

    // Tables at tt, 1.8 V, 27 C
    task automatic typical_tables();
        leak_rows = 1;
        leak_temperature[0] = 27.0;
        for (int column = 0; column < 9; column++)
            leak_current[0][column] = 0.0;
        recovery_points = 2;
        recovery_excess_v[0] = 0.01;
        recovery_current_a[0] = 0.1e-6;
        recovery_excess_v[1] = 0.1;
        recovery_current_a[1] = 2.0e-6;
    endtask

    // Read the parameter file
    task automatic load_params(input string path);
        int    fd, fields, line_number;
        string line, key, rest;
        real   value, temperature_row;
        real   c [0:8];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        leak_rows = 0;
        recovery_points = 0;
        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            fields = $sscanf(line, "%s", key);
            if (fields <= 0 || key.substr(0, 0) == "#")
                continue;

            if (key == "leak") begin
                fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %s", key, temperature_row,
                                 c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7], c[8], rest);
                if (fields != 11 || leak_rows == LEAK_ROWS_MAX)
                    $fatal(1, "model: %s line %0d: cannot read '%s'", path, line_number, line);
                if (leak_rows > 0 && temperature_row <= leak_temperature[leak_rows - 1])
                    $fatal(1, "model: %s line %0d: leak rows must rise in temperature", path, line_number);
                leak_temperature[leak_rows] = temperature_row;
                for (int column = 0; column < 9; column++)
                    leak_current[leak_rows][column] = c[column];
                leak_rows++;
                continue;
            end

            if (key == "recovery") begin
                fields = $sscanf(line, "%s %f %f %s", key, c[0], c[1], rest);
                if (fields != 3 || recovery_points == RECOVERY_MAX)
                    $fatal(1, "model: %s line %0d: cannot read '%s'", path, line_number, line);
                recovery_excess_v[recovery_points] = c[0];
                recovery_current_a[recovery_points] = c[1];
                recovery_points++;
                continue;
            end

            fields = $sscanf(line, "%s %f %s", key, value, rest);
            if (fields != 2)
                $fatal(1, "model: %s line %0d: cannot read '%s'", path, line_number, line);
            // Icarus 13 compiles a case on a string wrongly (every key took the first item), so
            // compare in a chain
            if (key == "temperature")
                temperature = value;
            else if (key == "supply_v")
                supply_v = value;
            else if (key == "vref_v")
                vref_v = value;
            else if (key == "vret_low_v")
                vret_low_v = value;
            else if (key == "vret_high_v")
                vret_high_v = value;
            else if (key == "generator_low_w")
                generator_low_w = value;
            else if (key == "generator_high_w")
                generator_high_w = value;
            else if (key == "c_row_f")
                c_row_f = value;
            else if (key == "c_vret_f")
                c_vret_f = value;
            else if (key == "wake_ns")
                wake_ns = value;
            else if (key == "drop_tau_ns")
                drop_tau_ns = value;
            else if (key == "v_min_v")
                v_min_v = value;
            else if (key == "e_read_j")
                e_read_j = value;
            else if (key == "e_write_j")
                e_write_j = value;
            else if (key == "e_wake_j")
                e_wake_j = value;
            else if (key == "e_drop_j")
                e_drop_j = value;
            else if (key == "access_ns")
                access_ns = value;
            else if (key == "ctrl_delay_ns")
                ctrl_delay_ns = value;
            else
                $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, key);
        end
        $fclose(fd);
        if (leak_rows == 0 || recovery_points < 2)
            $fatal(1, "model: %s needs leak rows and two recovery rows or more", path);
    endtask

    // Interpolate the leakage table at the present temperature
    // Exponential between two rows of one sign, linear where the sign changes, because
    // a drowsy row's VRET current is a difference of the rail's leakage and the bitline push.
    function automatic real table_at(input int column);
        int  k;
        real low, high, share;
        if (leak_rows == 1)
            return leak_current[0][column];
        k = 0;
        while (k < leak_rows - 2 && temperature > leak_temperature[k + 1])
            k++;
        low = leak_current[k][column];
        high = leak_current[k + 1][column];
        share = (temperature - leak_temperature[k]) / (leak_temperature[k + 1] - leak_temperature[k]);
        if (low * high > 0.0)
            return (low > 0.0 ? 1.0 : -1.0) * $exp($ln(low > 0.0 ? low : -low) * (1.0 - share)
                                                 + $ln(high > 0.0 ? high : -high) * share);
        return low + share * (high - low);
    endfunction

    // Level of VRET from VREF and LEVEL
    function automatic real level_now();
        return VREF / vref_v * (LEVEL ? vret_high_v : vret_low_v);
    endfunction

    // Pull-down current of the generator at an excess over the level
    function automatic real recovery_current(input real excess);
        int k;
        if (excess <= 0.0)
            return 0.0;
        if (excess <= recovery_excess_v[0])
            return recovery_current_a[0] * excess / recovery_excess_v[0];
        if (excess >= recovery_excess_v[recovery_points - 1])
            return recovery_current_a[recovery_points - 1];
        k = 0;
        while (excess > recovery_excess_v[k + 1])
            k++;
        return recovery_current_a[k] + (excess - recovery_excess_v[k])
               * (recovery_current_a[k + 1] - recovery_current_a[k])
               / (recovery_excess_v[k + 1] - recovery_excess_v[k]);
    endfunction

    function automatic int drowsy_rows();
        int count = 0;
        for (int row = 0; row < ROWS; row++)
            count += !awake_seen[row];
        return count;
    endfunction

    // Wake time constant, so that a rail from VRET is within 50 mV of VDD after wake_ns
    function automatic real wake_tau_ps();
        return wake_ns * 1000.0 / $ln((supply_v - vret_low_v) / 0.05);
    endfunction

    // Advance rails, VRET, power and energy to now
    task automatic update(output logic moving);
        real now, step, level, share, tau, header, ret, bitline, scale;

        now = $realtime;
        step = (now - last_update) * 1e-12;
        energy_j += supply_power_w * step;
        scale = (VDD / supply_v) * (VDD / supply_v);
        level = level_now();

        // recover VRET toward its level; the follower lifts it at once
        if (vret > level)
            vret -= recovery_current(vret - level) * step / (c_vret_f + drowsy_rows() * c_row_f);
        if (vret < level + 0.2e-3)
            vret = level;

        // rows that changed: a dropped row shares its charge with VRET
        for (int row = 0; row < ROWS; row++)
            if ((awake[row] === 1'b1) != awake_seen[row]) begin
                awake_seen[row] = awake[row] === 1'b1;
                rail_start[row] = vddr[row];
                rail_since[row] = now;
                if (awake_seen[row]) begin
                    wakes++;
                    energy_j += e_wake_j * scale * (VDD - vddr[row]) / (supply_v - vret_low_v);
                end else begin
                    drops++;
                    energy_j += e_drop_j * scale;
                    vret = (vret * (c_vret_f + drowsy_rows() * c_row_f - c_row_f) + vddr[row] * c_row_f)
                           / (c_vret_f + drowsy_rows() * c_row_f);
                end
            end

        // row rails settle exponentially from their last change
        moving = vret > level;
        for (int row = 0; row < ROWS; row++) begin
            tau = awake_seen[row] ? wake_tau_ps() : drop_tau_ns * 1000.0;
            vddr[row] = (awake_seen[row] ? VDD : vret)
                        + (rail_start[row] - (awake_seen[row] ? VDD : vret)) * $exp(-(now - rail_since[row]) / tau);
            if (now - rail_since[row] < 12.0 * tau)
                moving = 1'b1;
            if (vddr[row] < v_min_v) begin
                bits[2 * row] = 8'bx;
                bits[2 * row + 1] = 8'bx;
            end
        end

        // leakage of every row at the present temperature
        for (int column = 0; column < 9; column++)
            leak_now[column] = table_at(column);
        array_power_w = 0.0;
        bitline_power_w = 0.0;
        supply_power_w = LEVEL ? generator_high_w : generator_low_w;
        for (int row = 0; row < ROWS; row++) begin
            if (awake_seen[row]) begin
                header = leak_now[0];
                ret = leak_now[1];
                bitline = leak_now[2];
            end else begin
                share = (vddr[row] - vret_low_v) / (vret_high_v - vret_low_v);
                header = leak_now[3] + share * (leak_now[6] - leak_now[3]);
                ret = leak_now[4] + share * (leak_now[7] - leak_now[4]);
                bitline = leak_now[5] + share * (leak_now[8] - leak_now[5]);
            end
            array_power_w += header * VDD + ret * vret;
            bitline_power_w += bitline * VDD;
            supply_power_w += (header + ret + bitline) * VDD;
        end
        last_update = now;
    endtask

    // Load parameters, then run the rails: every tick while anything moves, else on events
    initial begin : dynamics
        string path;
        logic  moving;

        typical_tables();
        if ($value$plusargs("params=%s", path))
            load_params(path);
        vret = level_now();
        for (int row = 0; row < ROWS; row++) begin
            vddr[row] = vret;
            rail_start[row] = vret;
            rail_since[row] = 0.0;
        end
        awake_seen = '0;
        energy_j = 0.0;
        supply_power_w = 0.0;
        last_update = 0.0;
        reads = 0;
        writes = 0;
        wakes = 0;
        drops = 0;

        forever begin
            update(moving);
            if (moving)
                #(TICK_PS);
            else
                @(awake or LEVEL or VREF or VDD or temperature);
        end
    end

    // Perform the access that the controller decoded at this edge
    always @(posedge CLK) begin
        #(ctrl_delay_ns * 1000.0);
        for (int row = 0; row < ROWS; row++)
            if (rowsel[row]) begin
                if (wren) begin
                    bits[2 * row + colsel] = d;
                    writes++;
                    energy_j += e_write_j * (VDD / supply_v) * (VDD / supply_v);
                end
                if (rden) begin
                    DOUT <= #((access_ns - ctrl_delay_ns) * 1000.0) bits[2 * row + colsel];
                    reads++;
                    energy_j += e_read_j * (VDD / supply_v) * (VDD / supply_v);
                end
            end
    end

endmodule
