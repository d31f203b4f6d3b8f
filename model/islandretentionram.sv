// Drowsy retention SRAM, real-number model

`timescale 1ps / 1ps

module islandretentionram #(
    parameter int START_EDGES = 20000
) (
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
    input  logic       RET_EN,
    output logic [7:0] DOUT,
    output logic       STALL
);

    localparam int ROWS = 16;
    localparam int LEAK_ROWS_MAX = 16;
    localparam int RECOVERY_MAX = 16;
    localparam real TICK_PS = 1000.0;

    // Built-in defaults are the model bench's figures at tt (1.8 V, 27 C, schematic), so that
    // a logic testbench runs without a parameter file. +params=FILE replaces them.
    real temperature    = 27;
    real supply_v       = 1.8;
    real vref_v         = 1.2;
    real vret_low_v     = 0.4964;
    real vret_high_v    = 0.5955;
    real generator_low_w  = 5.405e-07;
    real generator_high_w = 8.223e-07;
    real c_row_f        = 6.396e-14;
    real c_vret_f       = 9.877e-12;
    real wake_ns        = 1.345;
    real drop_tau_ns    = 0.9477;
    real v_min_v        = 0.2609;
    real e_read_j       = 5.829e-13;
    real e_write_j      = 7.464e-13;
    real e_wake_j       = 1.324e-13;
    real e_drop_j       = 5.48e-14;
    real e_wake_header_j  = 1.787e-13;
    real e_read_header_j  = -7.424e-15;
    real e_write_header_j = 5.517e-14;
    real access_ns      = 4.7;
    real ctrl_delay_ns  = 0.6;

    // Generator with GEN_ON low, and the periphery asleep, from the sleep power record at tt
    // and 27 C (extracted slices); the periphery's rise with VDDP on from the model bench
    real generator_off_w    = 1.464e-10;
    real periphery_asleep_w = 1.848e-09;
    real vddp_on_w          = 3.513e-08;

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
    logic        gen_on;
    logic        vddp_en;
    logic        iso;

    drowsy_ctrl #(.START_EDGES (START_EDGES)) controller (
        .clk (CLK), .rst_n (RST_N), .ce (CE), .we (WE), .addr (ADDR), .din (DIN),
        .sleep (SLEEP), .drowsy_en (DROWSY_EN), .ret_en (RET_EN), .awake (awake),
        .rowsel (rowsel), .colsel (colsel), .rden (rden), .wren (wren), .d (d), .stall (stall),
        .gen_on (gen_on), .vddp_en (vddp_en), .iso (iso)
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
    real periphery_power_w;
    real energy_j;
    real leakage_energy_j;
    real header_power_w;
    real header_energy_j;
    real vret_excess_vs;
    int  reads, writes, wakes, drops;

    real last_update;
    real leak_now [0:8];
    real leak_temperature_now;
    real tick_ps;

    // Tables from the model bench at tt
    task automatic typical_tables();
        leak_rows = 8;
        leak_temperature[0] = 0.0;
        leak_current[0][0] = 8.1862e-11; leak_current[0][1] = 4.9641e-13; leak_current[0][2] = 5.7659e-11;
        leak_current[0][3] = 8.8217e-17; leak_current[0][4] = -4.6914e-11; leak_current[0][5] = 5.7659e-11;
        leak_current[0][6] = 8.3936e-17; leak_current[0][7] = -3.8666e-11; leak_current[0][8] = 5.7659e-11;
        leak_temperature[1] = 10.0;
        leak_current[1][0] = 1.1440e-10; leak_current[1][1] = 4.9647e-13; leak_current[1][2] = 5.7744e-11;
        leak_current[1][3] = 3.2048e-16; leak_current[1][4] = -4.6789e-11; leak_current[1][5] = 5.7744e-11;
        leak_current[1][6] = 3.0524e-16; leak_current[1][7] = -3.8513e-11; leak_current[1][8] = 5.7744e-11;
        leak_temperature[2] = 20.0;
        leak_current[2][0] = 1.8538e-10; leak_current[2][1] = 4.9669e-13; leak_current[2][2] = 5.7930e-11;
        leak_current[2][3] = 1.0673e-15; leak_current[2][4] = -4.6518e-11; leak_current[2][5] = 5.7930e-11;
        leak_current[2][6] = 1.0176e-15; leak_current[2][7] = -3.8172e-11; leak_current[2][8] = 5.7930e-11;
        leak_temperature[3] = 27.0;
        leak_current[3][0] = 2.7636e-10; leak_current[3][1] = 4.9711e-13; leak_current[3][2] = 5.8171e-11;
        leak_current[3][3] = 2.3637e-15; leak_current[3][4] = -4.6161e-11; leak_current[3][5] = 5.8171e-11;
        leak_current[3][6] = 2.2550e-15; leak_current[3][7] = -3.7719e-11; leak_current[3][8] = 5.8171e-11;
        leak_temperature[4] = 35.0;
        leak_current[4][0] = 4.4970e-10; leak_current[4][1] = 4.9830e-13; leak_current[4][2] = 5.8639e-11;
        leak_current[4][3] = 5.6134e-15; leak_current[4][4] = -4.5455e-11; leak_current[4][5] = 5.8639e-11;
        leak_current[4][6] = 5.3592e-15; leak_current[4][7] = -3.6816e-11; leak_current[4][8] = 5.8639e-11;
        leak_temperature[5] = 45.0;
        leak_current[5][0] = 8.3501e-10; leak_current[5][1] = 5.0239e-13; leak_current[5][2] = 5.9712e-11;
        leak_current[5][3] = 1.5579e-14; leak_current[5][4] = -4.3782e-11; leak_current[5][5] = 5.9711e-11;
        leak_current[5][6] = 1.4887e-14; leak_current[5][7] = -3.4663e-11; leak_current[5][8] = 5.9712e-11;
        leak_temperature[6] = 55.0;
        leak_current[6][0] = 1.5282e-09; leak_current[6][1] = 5.1405e-13; leak_current[6][2] = 6.1734e-11;
        leak_current[6][3] = 4.0660e-14; leak_current[6][4] = -4.0504e-11; leak_current[6][5] = 6.1733e-11;
        leak_current[6][6] = 3.8885e-14; leak_current[6][7] = -3.0413e-11; leak_current[6][8] = 6.1734e-11;
        leak_temperature[7] = 70.0;
        leak_current[7][0] = 3.5883e-09; leak_current[7][1] = 5.7604e-13; leak_current[7][2] = 6.8271e-11;
        leak_current[7][3] = 1.5455e-13; leak_current[7][4] = -2.9282e-11; leak_current[7][5] = 6.8270e-11;
        leak_current[7][6] = 1.4798e-13; leak_current[7][7] = -1.5780e-11; leak_current[7][8] = 6.8271e-11;
        recovery_points = 9;
        recovery_excess_v[0] = 0.0065;
        recovery_current_a[0] = 6.0594e-08;
        recovery_excess_v[1] = 0.01;
        recovery_current_a[1] = 7.5301e-08;
        recovery_excess_v[2] = 0.015;
        recovery_current_a[2] = 9.4850e-08;
        recovery_excess_v[3] = 0.0215;
        recovery_current_a[3] = 1.2156e-07;
        recovery_excess_v[4] = 0.03;
        recovery_current_a[4] = 1.6400e-07;
        recovery_excess_v[5] = 0.04;
        recovery_current_a[5] = 4.1143e-07;
        recovery_excess_v[6] = 0.0525;
        recovery_current_a[6] = 6.2651e-06;
        recovery_excess_v[7] = 0.07;
        recovery_current_a[7] = 1.1637e-05;
        recovery_excess_v[8] = 0.09;
        recovery_current_a[8] = 1.3643e-05;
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
            else if (key == "e_wake_header_j")
                e_wake_header_j = value;
            else if (key == "e_read_header_j")
                e_read_header_j = value;
            else if (key == "e_write_header_j")
                e_write_header_j = value;
            else if (key == "access_ns")
                access_ns = value;
            else if (key == "ctrl_delay_ns")
                ctrl_delay_ns = value;
            else if (key == "generator_off_w")
                generator_off_w = value;
            else if (key == "periphery_asleep_w")
                periphery_asleep_w = value;
            else if (key == "vddp_on_w")
                vddp_on_w = value;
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
        energy_j += (supply_power_w + periphery_power_w) * step;
        leakage_energy_j += (supply_power_w + periphery_power_w) * step;
        header_energy_j += header_power_w * step;
        vret_excess_vs += (vret - level_now()) * step;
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
                    header_energy_j += e_wake_header_j * scale * (VDD - vddr[row]) / (supply_v - vret_low_v);
                end else begin
                    drops++;
                    energy_j += e_drop_j * scale;
                    vret = (vret * (c_vret_f + drowsy_rows() * c_row_f - c_row_f) + vddr[row] * c_row_f)
                           / (c_vret_f + drowsy_rows() * c_row_f);
                end
            end

        // row rails settle exponentially from their last change
        // A rail is taken as settled 7 time constants after its change (0.1 %); while only
        // VRET recovers, the tick grows to a twentieth of its time constant, 50 ns at most.
        moving = 1'b0;
        tick_ps = 50_000.0;
        if (vret > level)
            tick_ps = 0.05 * (c_vret_f + drowsy_rows() * c_row_f) * (vret - level)
                      / recovery_current(vret - level) * 1e12;
        for (int row = 0; row < ROWS; row++) begin
            tau = awake_seen[row] ? wake_tau_ps() : drop_tau_ns * 1000.0;
            if (now - rail_since[row] < 7.0 * tau) begin
                vddr[row] = (awake_seen[row] ? VDD : vret)
                            + (rail_start[row] - (awake_seen[row] ? VDD : vret)) * $exp(-(now - rail_since[row]) / tau);
                moving = 1'b1;
            end else
                vddr[row] = awake_seen[row] ? VDD : vret;
            if (vddr[row] < v_min_v) begin
                bits[2 * row] = 8'bx;
                bits[2 * row + 1] = 8'bx;
            end
        end

        // leakage of every row at the present temperature
        if (temperature != leak_temperature_now) begin
            for (int column = 0; column < 9; column++)
                leak_now[column] = table_at(column);
            leak_temperature_now = temperature;
        end
        array_power_w = 0.0;
        header_power_w = 0.0;
        bitline_power_w = 0.0;
        if (gen_on === 1'b1)
            supply_power_w = LEVEL ? generator_high_w : generator_low_w;
        else
            supply_power_w = generator_off_w;
        periphery_power_w = periphery_asleep_w + (vddp_en === 1'b1 ? vddp_on_w : 0.0);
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
            header_power_w += header * VDD;
            bitline_power_w += bitline * VDD;
            supply_power_w += (header + ret + bitline) * VDD;
        end
        last_update = now;
    endtask

    // Load parameters, then run the rails: every tick while anything moves, else on events
    // Energy is brought up to date at every CLK rise as well, so a testbench that reads it
    // at an edge sees the leakage of a long quiet stretch.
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
        leak_temperature_now = -1000.0;
        energy_j = 0.0;
        leakage_energy_j = 0.0;
        header_power_w = 0.0;
        header_energy_j = 0.0;
        vret_excess_vs = 0.0;
        supply_power_w = 0.0;
        periphery_power_w = 0.0;
        last_update = 0.0;
        reads = 0;
        writes = 0;
        wakes = 0;
        drops = 0;

        forever begin
            update(moving);
            if (moving)
                #(TICK_PS);
            else if (vret > level_now()) begin
                fork : recovering
                    #(tick_ps < TICK_PS ? TICK_PS : tick_ps);
                    @(awake or LEVEL or VREF or VDD or temperature or gen_on or vddp_en);
                join_any
                disable recovering;
            end else
                @(awake or LEVEL or VREF or VDD or temperature or gen_on or vddp_en or posedge CLK);
        end
    end

    // Perform the access that the controller decoded at this edge
    always @(posedge CLK) begin : access
        int flipped;
        #(ctrl_delay_ns * 1000.0);
        for (int row = 0; row < ROWS; row++)
            if (rowsel[row]) begin
                if (wren) begin
                    // The row run's write flips all eight cells; the header part follows the
                    // cells that flip, and an unknown bit counts as flipped. Icarus 13 gave
                    // $countones of an 8-bit XOR as 11, so the bits are counted in a loop.
                    flipped = 0;
                    for (int bit_index = 0; bit_index < 8; bit_index++)
                        flipped += bits[2 * row + colsel][bit_index] !== d[bit_index];
                    bits[2 * row + colsel] = d;
                    writes++;
                    energy_j += (e_write_j - e_write_header_j * (8 - flipped) / 8.0) * (VDD / supply_v) * (VDD / supply_v);
                    header_energy_j += e_write_header_j * flipped / 8.0 * (VDD / supply_v) * (VDD / supply_v);
                end
                if (rden) begin
                    DOUT <= #((access_ns - ctrl_delay_ns) * 1000.0) bits[2 * row + colsel];
                    reads++;
                    energy_j += e_read_j * (VDD / supply_v) * (VDD / supply_v);
                    header_energy_j += e_read_header_j * (VDD / supply_v) * (VDD / supply_v);
                end
            end
    end

endmodule
