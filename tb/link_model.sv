`timescale 1ps / 10fs

module link_model #(
    parameter int LANES   = 17,
    parameter int HISTORY = 512,
    parameter int GROUPS  = HISTORY / 8,
    parameter int SAMPLES = 4096,
    parameter int TAPS    = 16,
    parameter int NOISE   = 65536,
    parameter int RAIL_TAPS = 6,
    parameter int RAIL_MEASURE = 4096,
    parameter int PHASES_MAX = 64,
    parameter real VREF_STEP_PS = 2000.0
) (
    input  logic                 tx_clk2,
    input  logic [LANES*8-1:0]   tx_lane_bits,
    input  logic                 tx_long_mode,
    input  logic [LANES*6-1:0]   deskew_code,
    input  logic [5:0]           trim_code,
    input  logic                 rx_long_mode,
    output logic [LANES-1:0]     lane_clk2,
    output logic [LANES*8-1:0]   lane_bits,
    output logic [LANES-1:0]     lane_phase
);

    localparam int CODES = 64;
    localparam int TAP_CODES = 41;

    // parameter sets, 0 trained on and 1 drifted to
    real ui_ps;
    real step_ps;
    real period_ps;
    real zeros_below [0:1][0:1];
    real pulse [0:1][0:1][0:SAMPLES-1];
    real crosstalk [0:1][0:1][0:SAMPLES-1];
    integer pulse_count [0:1][0:1];
    integer crosstalk_count [0:1][0:1];
    real sampling_delay_ps [0:1][0:CODES-1];
    real line_delay_ps [0:1][0:CODES-1];
    real tap_below [0:1][0:TAP_CODES-1];
    real offset_sigma;
    real noise_rms;
    real jitter_rms_ps;
    real supply_lanes;
    real rail_pulse [0:1][0:SAMPLES-1];
    real rail_ripple [0:1][0:SAMPLES-1];
    integer rail_pulse_count [0:1];
    integer rail_ripple_count [0:1];
    real rail_pp_expected;
    real ladder_settle_ps;
    logic short_known [0:1];

    // case settings
    real    signal_scale;
    real    level_shift;
    real    skew_ps [0:LANES-1];
    real    offset_v [0:LANES-1];
    integer dead [0:LANES-1];
    integer clock_missing;
    real    clock_stop_start_ps;
    real    clock_stop_end_ps;
    real    clock_gap_ps;
    real    drift_start_ps;
    real    drift_ps;
    integer drifting;
    integer noise_seed;
    integer trace_lane;

    // modes and clock gaps after a change
    real gap_end_ps;
    real blend;
    integer blend_epoch;

    // sent bits and each edge's drive of the rail difference, indexed by the sending clk8 edge
    logic [7:0] sent_byte [0:LANES*GROUPS-1];
    integer sent_mode [0:HISTORY-1];
    real    rail_drive [0:HISTORY-1];
    integer in_step [0:HISTORY-1];
    integer rail_quiet [0:HISTORY-1];
    real    rail_min;
    real    rail_max;
    integer rail_measured;

    integer merged_edges [0:LANES-1];
    integer check_errors [0:LANES-1];

    real     file_values [0:SAMPLES-1];
    string   settings_path;
    string   params_path;
    string   drift_path;

    function automatic real table_blend(input real first, input real second);
        return (1.0 - blend) * first + blend * second;
    endfunction

    function automatic real sampling_at(input int code);
        return table_blend(sampling_delay_ps[0][code], sampling_delay_ps[1][code]);
    endfunction

    function automatic real line_at(input int code);
        return table_blend(line_delay_ps[0][code], line_delay_ps[1][code]);
    endfunction

    function automatic int phase_at(input int code);
        real delay;
        delay = line_at(code);
        return (delay - period_ps * $floor(delay / period_ps)) < ui_ps ? 1 : 0;
    endfunction

    // linear interpolation of a response sampled every step_ps from the launch
    function automatic real response(input int set, input int mode, input int kind, input real time_ps);
        real position;
        integer index;
        integer count;
        real first;
        real second;
        count = kind == 0 ? pulse_count[set][mode] : crosstalk_count[set][mode];
        position = time_ps / step_ps;
        if (position < 0.0 || position >= count - 1)
            return 0.0;
        index = $floor(position);
        if (kind == 0) begin
            first  = pulse[set][mode][index];
            second = pulse[set][mode][index + 1];
        end else begin
            first  = crosstalk[set][mode][index];
            second = crosstalk[set][mode][index + 1];
        end
        return first + (second - first) * (position - index);
    endfunction

    function automatic real blended_response(input int mode, input int kind, input real time_ps);
        if (blend == 0.0)
            return response(0, mode, kind, time_ps);
        return table_blend(response(0, mode, kind, time_ps), response(1, mode, kind, time_ps));
    endfunction

    // parameter and settings files
    `include "parameter_reader.svh"

    initial begin
        if (!$value$plusargs("settings=%s", settings_path)) begin
            $display("FATAL: no +settings file");
            $finish;
        end
        if (!$value$plusargs("params=%s", params_path)) begin
            $display("FATAL: no +params file");
            $finish;
        end
        signal_scale = 1.0;
        level_shift = 0.0;
        for (int i = 0; i < LANES; i++) begin
            skew_ps[i] = 0.0;
            offset_v[i] = 0.0;
            dead[i] = 0;
        end
        clock_missing = 0;
        clock_stop_start_ps = -1.0;
        clock_stop_end_ps = -1.0;
        clock_gap_ps = 100000.0;
        drift_start_ps = 0.0;
        drift_ps = 1.0;
        noise_seed = 1;
        trace_lane = 0;
        drifting = 0;
        read_file(params_path, 0);
        if ($value$plusargs("drift=%s", drift_path)) begin
            read_file(drift_path, 1);
            drifting = 1;
        end
        read_file(settings_path, 2);
        supply_check(0);
        if (drifting != 0)
            supply_check(1);
    end

    initial gap_end_ps = 0.0;

    // Supply and temperature drift of the tables, in steps of 25 ns. Each step rebuilds every lane's
    // tap weights, so finer steps cost time and move the sampling instant by no more than 0.2 ps.
    initial begin
        blend = 0.0;
        blend_epoch = 0;
        #1;
        if (drifting != 0) begin
            #(drift_start_ps);
            while (blend < 1.0) begin
                #(25000.0);
                blend = ($realtime - drift_start_ps) / drift_ps;
                if (blend > 1.0)
                    blend = 1.0;
                blend_epoch = blend_epoch + 1;
            end
        end
    end

    // sending side: the group taken on a clk2 edge leaves on the clk8 edges of the next clk2 cycle
    initial begin
        for (int i = 0; i < LANES * GROUPS; i++)
            sent_byte[i] = '0;
        for (int i = 0; i < HISTORY; i++) begin
            sent_mode[i] = 0;
            rail_drive[i] = 0.0;
            in_step[i] = 0;
            rail_quiet[i] = 1;
        end
        rail_min = 1.0;
        rail_max = -1.0;
        rail_measured = 0;
    end

    // per edge: the lanes that send a one, whether all lanes agree, and how many edges the sending die
    // has been in short mode
    logic [LANES*8-1:0] bit_mask [0:7];
    logic [LANES*8-1:0] masked;
    integer short_edges;
    initial begin
        for (int i = 0; i < 8; i++) begin
            bit_mask[i] = '0;
            for (int lane = 0; lane < LANES; lane++)
                bit_mask[i][lane * 8 + i] = 1'b1;
        end
        short_edges = RAIL_TAPS;
    end

    always @(negedge tx_clk2) begin
        integer first;
        integer slot;
        integer ones;
        first = 8 * (int'($floor($realtime / (8.0 * ui_ps))) + 1);
        slot = first % HISTORY;
        for (int lane = 0; lane < LANES; lane++)
            sent_byte[lane * GROUPS + slot / 8] = tx_lane_bits[lane * 8 +: 8];
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            // The masked vector is stored first, because Icarus miscounts $countones of the expression.
            masked = tx_lane_bits & bit_mask[bit_index];
            ones = $countones(masked);
            short_edges = tx_long_mode ? 0 : short_edges + 1;
            sent_mode[slot + bit_index] = tx_long_mode;
            rail_drive[slot + bit_index] = tx_long_mode ? real'(ones) / LANES - 0.5 : 0.0;
            in_step[slot + bit_index] = tx_long_mode && (ones == 0 || ones == LANES);
            rail_quiet[slot + bit_index] = short_edges >= RAIL_TAPS;
            measure_rail(first + bit_index);
        end
    end

    // package supply of both dies
    // The step run puts one lane on its seventeenth of both dies' bumps and decap, and the network is linear,
    // so the slice's rail difference is the run's periodic part plus the mean of every lane's rail pulse.
    integer phases;
    real    step_weight [0:PHASES_MAX-1][0:RAIL_TAPS-1];
    real    step_periodic [0:PHASES_MAX-1][0:1];
    integer step_epoch;
    real    group_rail [0:PHASES_MAX*HISTORY*8-1];
    integer group_edge_tag [0:PHASES_MAX*HISTORY-1];
    integer group_epoch_tag [0:PHASES_MAX*HISTORY-1];

    task automatic supply_check(input int set);
        if (supply_lanes != LANES) begin
            $display("FATAL: the rail responses are one lane's share of %0.0f lanes, not of %0d", supply_lanes, LANES);
            $finish;
        end
        if (rail_ripple_count[set] * step_ps - period_ps > 0.01 * step_ps
            || period_ps - rail_ripple_count[set] * step_ps > 0.01 * step_ps) begin
            $display("FATAL: long_rail_ripple_v holds %0d steps, not one clock period", rail_ripple_count[set]);
            $finish;
        end
        phases = int'(ui_ps / step_ps);
        if (phases < 1 || phases > PHASES_MAX || phases * step_ps - ui_ps > 0.01 * step_ps
            || ui_ps - phases * step_ps > 0.01 * step_ps) begin
            $display("FATAL: step_s does not divide the UI into at most %0d steps", PHASES_MAX);
            $finish;
        end
        step_epoch = -1;
        for (int i = 0; i < PHASES_MAX * HISTORY; i++) begin
            group_edge_tag[i] = -1;
            group_epoch_tag[i] = -1;
        end
    endtask

    function automatic real rail_response(input int set, input real time_ps);
        real position;
        integer index;
        position = time_ps / step_ps;
        if (position < 0.0 || position >= rail_pulse_count[set] - 1)
            return 0.0;
        index = $floor(position);
        return rail_pulse[set][index] + (rail_pulse[set][index + 1] - rail_pulse[set][index]) * (position - index);
    endfunction

    function automatic real ripple_response(input int set, input real time_ps);
        real position;
        integer index;
        integer next;
        position = time_ps / step_ps;
        position = position - rail_ripple_count[set] * $floor(position / rail_ripple_count[set]);
        index = $floor(position);
        next = (index + 1) % rail_ripple_count[set];
        return rail_ripple[set][index] + (rail_ripple[set][next] - rail_ripple[set][index]) * (position - index);
    endfunction

    // pulse taps and periodic part at each step of the UI, the periodic part from a rising clk8 edge
    function automatic void step_weights();
        real time_ps;
        for (int step = 0; step < phases; step++) begin
            for (int j = 0; j < RAIL_TAPS; j++) begin
                time_ps = step * step_ps + j * ui_ps;
                step_weight[step][j] = blend == 0.0 ? rail_response(0, time_ps)
                                                    : table_blend(rail_response(0, time_ps), rail_response(1, time_ps));
            end
            // The periodic part is mostly the forwarded clock lane's. The step run draws a seventeenth of
            // that lane's current from the share, as the slice has one clock lane for all 17, so it enters whole.
            for (int parity = 0; parity < 2; parity++) begin
                time_ps = step * step_ps + parity * ui_ps;
                step_periodic[step][parity] = blend == 0.0 ? ripple_response(0, time_ps)
                                                           : table_blend(ripple_response(0, time_ps),
                                                                         ripple_response(1, time_ps));
            end
        end
        step_epoch = blend_epoch;
    endfunction

    // rail difference at a step of the UI after sending edge at
    function real rail_value(input int at, input int step);
        integer slot;
        real value;
        if (step_epoch != blend_epoch)
            step_weights();
        slot = (at % HISTORY + HISTORY) % HISTORY;
        if (rail_quiet[slot] != 0)
            return 0.0;
        value = sent_mode[slot] != 0 ? step_periodic[step][at & 1] : 0.0;
        for (int j = 0; j < RAIL_TAPS; j++)
            value += rail_drive[(slot - j + HISTORY) % HISTORY] * step_weight[step][j];
        return value;
    endfunction

    // Eight values from edge first on, returned as their place in group_rail. They are kept for every lane
    // whose group starts there at the same step, because its edges have all been sent when the first asks.
    function integer rail_group(input int first, input int step);
        integer entry;
        entry = step * HISTORY + (first % HISTORY + HISTORY) % HISTORY;
        if (group_edge_tag[entry] != first || group_epoch_tag[entry] != blend_epoch) begin
            for (int i = 0; i < 8; i++)
                group_rail[entry * 8 + i] = rail_value(first + i, step);
            group_edge_tag[entry] = first;
            group_epoch_tag[entry] = blend_epoch;
        end
        return entry * 8;
    endfunction

    // Peak to peak at every step of the UI, over the first RAIL_MEASURE edges whose pulse taps all come
    // from edges on which every lane sent the same bit and which hold a change, as the model's own
    // figure takes one lane's share to stand for all lanes switching with it.
    function automatic void measure_rail(input int at);
        integer slot;
        integer switching;
        real value;
        if (rail_measured >= RAIL_MEASURE)
            return;
        slot = at % HISTORY;
        switching = 0;
        for (int j = 0; j < RAIL_TAPS; j++) begin
            if (in_step[(slot - j + HISTORY) % HISTORY] == 0)
                return;
            if (rail_drive[(slot - j + HISTORY) % HISTORY] != rail_drive[slot])
                switching = 1;
        end
        if (switching == 0)
            return;
        for (int step = 0; step < phases; step++) begin
            value = rail_value(at, step);
            if (value < rail_min)
                rail_min = value;
            if (value > rail_max)
                rail_max = value;
        end
        rail_measured += 1;
    endfunction

    final
        $display("result rail_measured_edges 1 %0d", rail_measured);

    // slicer noise, drawn once and walked by each lane with its own stride
    real gaussian [0:NOISE-1];
    initial begin
        integer seed;
        #1;
        seed = noise_seed;
        for (int i = 0; i < NOISE; i++)
            gaussian[i] = $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    // forwarded clock at the receiving die
    logic clock_on;
    always @(tx_long_mode or rx_long_mode)
        if ($realtime > 0.0)
            gap_end_ps = $realtime + clock_gap_ps;

    initial begin
        clock_on = 1'b0;
        #2;
        forever begin
            clock_on = clock_missing == 0 && !($realtime >= clock_stop_start_ps && $realtime < clock_stop_end_ps)
                       && $realtime >= gap_end_ps;
            #(500.0);
        end
    end

    // Reference ladder: vref follows the selected tap as a first-order lag with a time constant of a
    // third of the one-tap settling time, because its decoupling sits behind the string's resistance.
    real vref_below;
    initial begin
        real target;
        real fraction;
        #2;
        vref_below = tap_below[0][trim_code > 40 ? 40 : trim_code];
        fraction = ladder_settle_ps > 0.0 ? 1.0 - $exp(-VREF_STEP_PS * 3.0 / ladder_settle_ps) : 1.0;
        forever begin
            #(VREF_STEP_PS);
            target = tap_below[0][trim_code > 40 ? 40 : trim_code];
            vref_below = vref_below + (target - vref_below) * fraction;
        end
    end

    // receiving side, one process a lane
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        integer weight_code;
        integer weight_epoch;
        integer weight_mode;
        integer first_tap;
        real    victim_table [0:2*256-1];
        real    aggressor_table [0:2*256-1];
        real    zeros_level;
        real    tap_level;
        integer rail_shift;
        integer rail_step;
        integer group_edge [0:1];
        integer group_code [0:1];
        integer group_mode [0:1];
        integer groups;
        real    noise_sigma;
        integer clock_edge;
        integer seed;
        integer noise_index;
        integer recent;
        real    last_out;
        real    out_time;
        real    out_offset;
        integer code;
        integer offset_code;
        integer offset_epoch;
        logic   phase;

        // partial sums of the tap weights over each byte of the bit window, so a sample is a few lookups
        function void weights(input int at_code, input int mode);
            real tau;
            real victim [0:TAPS-1];
            real slope [0:TAPS-1];
            real aggressor [0:TAPS-1];
            integer position;
            tau = sampling_at(at_code) - skew_ps[lane];
            first_tap = int'($ceil(-tau / ui_ps));
            for (int j = 0; j < TAPS; j++) begin
                victim[j]    = signal_scale * blended_response(mode, 0, tau + (first_tap + j) * ui_ps);
                aggressor[j] = signal_scale * blended_response(mode, 1, tau + (first_tap + j) * ui_ps);
                slope[j]     = signal_scale * (blended_response(mode, 0, tau + (first_tap + j) * ui_ps + 0.5)
                                               - blended_response(mode, 0, tau + (first_tap + j) * ui_ps - 0.5));
            end
            // window bit q holds the bit TAPS-1-q taps back
            for (int chunk = 0; chunk < 2; chunk++) begin
                victim_table[chunk * 256] = 0.0;
                aggressor_table[chunk * 256] = 0.0;
                for (int i = 0; i < 8; i++)
                    for (int entry = 0; entry < (1 << i); entry++) begin
                        position = TAPS - 1 - (chunk * 8 + i);
                        victim_table[chunk * 256 + (entry | (1 << i))] = victim_table[chunk * 256 + entry] + victim[position];
                        aggressor_table[chunk * 256 + (entry | (1 << i))] = aggressor_table[chunk * 256 + entry]
                                                                             + aggressor[position];
                    end
            end
            // jitter enters as noise through the slope at the main cursor
            position = 0;
            for (int j = 0; j < TAPS; j++)
                if (victim[j] > victim[position])
                    position = j;
            noise_sigma = $sqrt(noise_rms * noise_rms + jitter_rms_ps * jitter_rms_ps * slope[position] * slope[position]);
            zeros_level = zeros_below[0][mode] * (1.0 - blend) + zeros_below[1][mode] * blend + level_shift;
            // the rail difference is taken at the step of the UI nearest the sampling instant, which the
            // lane's clock sets whatever the skew of its data
            rail_step = int'($floor(sampling_at(at_code) / step_ps + 0.5));
            rail_shift = int'($floor(real'(rail_step) / phases));
            rail_step = rail_step - rail_shift * phases;
            weight_code  = at_code;
            weight_mode  = mode;
            weight_epoch = blend_epoch;
        endfunction

        initial begin
            lane_clk2[lane] = 1'b0;
            lane_bits[lane * 8 +: 8] = '0;
            lane_phase[lane] = 1'b0;
            merged_edges[lane] = 0;
            check_errors[lane] = 0;
            recent = 0;
            weight_code = -1;
            weight_epoch = -1;
            weight_mode = -1;
            offset_code = -1;
            offset_epoch = -1;
            groups = 0;
            last_out = -1.0e9;
            #2;
            seed = noise_seed + 7919 * lane;
            noise_index = (lane * 3851) % NOISE;
            clock_edge = 0;
            forever begin
                if (!clock_on) begin
                    #(1000.0);
                    clock_edge = int'($ceil($realtime / ui_ps));
                    continue;
                end

                // The code is taken once a group. An output edge that would fall at or before the
                // previous one is merged and the divider does not count it; a later edge leaves a gap.
                code = deskew_code[lane * 6 +: 6];
                if (code != offset_code || blend_epoch != offset_epoch) begin
                    out_offset = sampling_at(0) - line_at(0) + line_at(code);
                    phase = phase_at(code);
                    offset_code = code;
                    offset_epoch = blend_epoch;
                end
                while (clock_edge * ui_ps + out_offset <= last_out) begin
                    merged_edges[lane] += 1;
                    clock_edge += 1;
                end
                group_edge[groups % 2] = clock_edge;
                group_code[groups % 2] = code;
                // a short-mode sample on a set without short-mode responses is taken as a closed eye
                group_mode[groups % 2] = tx_long_mode == rx_long_mode && sent_mode[clock_edge % HISTORY] == tx_long_mode
                                         && (rx_long_mode || short_known[0]) ? int'(rx_long_mode) : -1;

                // divider output: rise on the first edge of the group, fall on the fifth
                out_time = clock_edge * ui_ps + out_offset;
                if (out_time > $realtime)
                    #(out_time - $realtime);
                lane_phase[lane] = phase;
                lane_clk2[lane] = 1'b1;
                #(4.0 * ui_ps);
                lane_clk2[lane] = 1'b0;
                if (groups > 0)
                    lane_bits[lane * 8 +: 8] = group_bits((groups + 1) % 2);
                last_out = out_time + 7.0 * ui_ps;
                clock_edge += 8;
                groups += 1;
            end
        end

        // slicer decisions of the group before the current one
        function logic [7:0] group_bits(input int half);
            logic [7:0] bits;
            logic [31:0] victim_bits;
            logic [31:0] left_bits;
            logic [31:0] right_bits;
            logic [15:0] window;
            logic [15:0] left;
            logic [15:0] right;
            integer first;
            integer shift;
            integer slot;
            integer rail_base;
            real level;
            if (dead[lane] != 0 || group_mode[half] < 0) begin
                bits = $random(seed);
            end else begin
                if (weight_code != group_code[half] || weight_mode != group_mode[half] || weight_epoch != blend_epoch)
                    weights(group_code[half], group_mode[half]);

                // the 32 bits from bit first on hold the windows of all eight samples
                first = group_edge[half] - first_tap - (TAPS - 1);
                slot = ((first >>> 3) % GROUPS + GROUPS) % GROUPS;
                shift = first & 7;
                victim_bits = {sent_byte[lane * GROUPS + (slot + 3) % GROUPS], sent_byte[lane * GROUPS + (slot + 2) % GROUPS],
                               sent_byte[lane * GROUPS + (slot + 1) % GROUPS], sent_byte[lane * GROUPS + slot]};
                left_bits = lane == 0 ? '0 :
                            {sent_byte[(lane - 1) * GROUPS + (slot + 3) % GROUPS], sent_byte[(lane - 1) * GROUPS + (slot + 2) % GROUPS],
                             sent_byte[(lane - 1) * GROUPS + (slot + 1) % GROUPS], sent_byte[(lane - 1) * GROUPS + slot]};
                right_bits = lane == LANES - 1 ? '0 :
                             {sent_byte[(lane + 1) * GROUPS + (slot + 3) % GROUPS], sent_byte[(lane + 1) * GROUPS + (slot + 2) % GROUPS],
                              sent_byte[(lane + 1) * GROUPS + (slot + 1) % GROUPS], sent_byte[(lane + 1) * GROUPS + slot]};
                level = vref_below - zeros_level + offset_v[lane];
                rail_base = rail_group(group_edge[half] + rail_shift, rail_step);
                for (int i = 0; i < 8; i++) begin
                    window = victim_bits >> (shift + i);
                    left = left_bits >> (shift + i);
                    right = right_bits >> (shift + i);
                    bits[i] = level + victim_table[window[7:0]] + victim_table[256 + window[15:8]]
                              + aggressor_table[256 + left[15:8]] + aggressor_table[256 + right[15:8]]
                              + group_rail[rail_base + i]
                              + noise_sigma * gaussian[noise_index] > 0.0;
                    noise_index = (noise_index + 40503) % NOISE;
                end
            end
            for (int i = 0; i < 8; i++) begin
                recent = {recent[6:0], bits[i]};
                if ((recent[7] ^ recent[6]) != recent[0])
                    check_errors[lane] += 1;
            end
            return bits;
        endfunction
    end

endmodule
