    // "name count value ..." lines, # starts a comment line; set 2 is the case settings
    task automatic read_file(input string path, input int set);
        integer fd;
        integer status;
        integer count;
        string  name;
        string  rest;
        integer seen;
        integer short_seen;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("FATAL: cannot open %s", path);
            $finish;
        end
        seen = 0;
        short_seen = 0;
        forever begin
            status = $fscanf(fd, "%s", name);
            if (status != 1)
                break;
            if (name.substr(0, 0) == "#") begin
                status = $fgets(rest, fd);
                continue;
            end
            status = $fscanf(fd, "%d", count);
            if (status != 1 || count < 1 || count > SAMPLES) begin
                $display("FATAL: %s: bad count after %s", path, name);
                $finish;
            end
            for (int i = 0; i < count; i++) begin
                status = $fscanf(fd, "%g", file_values[i]);
                if (status != 1) begin
                    $display("FATAL: %s: %s holds fewer than %0d values", path, name, count);
                    $finish;
                end
            end
            if (set < 2) begin
                status = store_parameter(set, name, count);
                seen += status == 1;
                short_seen += status == 2;
            end else
                store_setting(name, count);
        end
        $fclose(fd);
        // the short-mode keys come as a set of three or not at all
        if (set < 2 && (seen != 17 || (short_seen != 0 && short_seen != 3))) begin
            $display("FATAL: %s holds %0d of the 17 keys that the model needs and %0d of the 3 short-mode keys",
                     path, seen, short_seen);
            $finish;
        end
        if (set < 2)
            short_known[set] = short_seen == 3;
    endtask

    function automatic int expect_count(input string name, input int count, input int wanted);
        if (count != wanted) begin
            $display("FATAL: %s has %0d values, not %0d", name, count, wanted);
            $finish;
        end
        return 1;
    endfunction

    function automatic int store_parameter(input int set, input string name, input int count);
        if (name == "ui_s") begin
            void'(expect_count(name, count, 1));
            ui_ps = file_values[0] * 1.0e12;
        end else if (name == "step_s") begin
            void'(expect_count(name, count, 1));
            step_ps = file_values[0] * 1.0e12;
        end else if (name == "clock_period_s") begin
            void'(expect_count(name, count, 1));
            period_ps = file_values[0] * 1.0e12;
        end else if (name == "long_zeros_below_rail_v") begin
            void'(expect_count(name, count, 1));
            zeros_below[set][1] = file_values[0];
        end else if (name == "short_zeros_below_rail_v") begin
            void'(expect_count(name, count, 1));
            zeros_below[set][0] = file_values[0];
            return 2;
        end else if (name == "long_pulse_v" || name == "short_pulse_v") begin
            for (int i = 0; i < count; i++)
                pulse[set][name == "long_pulse_v"][i] = file_values[i];
            pulse_count[set][name == "long_pulse_v"] = count;
            if (name == "short_pulse_v")
                return 2;
        end else if (name == "long_crosstalk_v" || name == "short_crosstalk_v") begin
            for (int i = 0; i < count; i++)
                crosstalk[set][name == "long_crosstalk_v"][i] = file_values[i];
            crosstalk_count[set][name == "long_crosstalk_v"] = count;
            if (name == "short_crosstalk_v")
                return 2;
        end else if (name == "long_rail_pulse_v") begin
            for (int i = 0; i < count; i++)
                rail_pulse[set][i] = file_values[i];
            rail_pulse_count[set] = count;
        end else if (name == "long_rail_ripple_v") begin
            for (int i = 0; i < count; i++)
                rail_ripple[set][i] = file_values[i];
            rail_ripple_count[set] = count;
        end else if (name == "sampling_delay_s") begin
            void'(expect_count(name, count, CODES));
            for (int i = 0; i < CODES; i++)
                sampling_delay_ps[set][i] = file_values[i] * 1.0e12;
        end else if (name == "line_delay_s") begin
            void'(expect_count(name, count, CODES));
            for (int i = 0; i < CODES; i++)
                line_delay_ps[set][i] = file_values[i] * 1.0e12;
        end else if (name == "ladder_tap_below_rail_v") begin
            void'(expect_count(name, count, TAP_CODES));
            for (int i = 0; i < TAP_CODES; i++)
                tap_below[set][i] = file_values[i];
        end else if (name == "slicer_offset_sigma_v")
            offset_sigma = file_values[0];
        else if (name == "slicer_noise_rms_v")
            noise_rms = file_values[0];
        else if (name == "clock_jitter_rms_s")
            jitter_rms_ps = file_values[0] * 1.0e12;
        else if (name == "lanes") begin
            void'(expect_count(name, count, 1));
            supply_lanes = file_values[0];
        end else if (name == "rail_difference_pp_v") begin
            // the figure of the set that the case trains on
            if (set == 0)
                rail_pp_expected = file_values[0];
        end else if (name == "ladder_settle_s")
            ladder_settle_ps = file_values[0] * 1.0e12;
        else
            return 0;
        return 1;
    endfunction

    // the case's own settings; the bench top reads the same file for its part
    function automatic void store_setting(input string name, input int count);
        if (name == "signal_scale")
            signal_scale = file_values[0];
        else if (name == "level_shift_v")
            level_shift = file_values[0];
        else if (name == "skew_s") begin
            void'(expect_count(name, count, LANES));
            for (int i = 0; i < LANES; i++)
                skew_ps[i] = file_values[i] * 1.0e12;
        end else if (name == "offset_v") begin
            void'(expect_count(name, count, LANES));
            for (int i = 0; i < LANES; i++)
                offset_v[i] = file_values[i];
        end else if (name == "dead") begin
            void'(expect_count(name, count, LANES));
            for (int i = 0; i < LANES; i++)
                dead[i] = int'(file_values[i]);
        end else if (name == "clock_missing")
            clock_missing = int'(file_values[0]);
        else if (name == "clock_stop_s") begin
            void'(expect_count(name, count, 2));
            clock_stop_start_ps = file_values[0] * 1.0e12;
            clock_stop_end_ps = file_values[1] * 1.0e12;
        end else if (name == "clock_gap_s")
            clock_gap_ps = file_values[0] * 1.0e12;
        else if (name == "drift_s") begin
            void'(expect_count(name, count, 2));
            drift_start_ps = file_values[0] * 1.0e12;
            drift_ps = file_values[1] * 1.0e12;
        end else if (name == "noise_seed")
            noise_seed = int'(file_values[0]);
        else if (name == "trace_lane")
            trace_lane = int'(file_values[0]);
        else if (name == "sampling_delay_s" || name == "line_delay_s") begin
            void'(expect_count(name, count, CODES));
            for (int i = 0; i < CODES; i++)
                for (int set = 0; set < 2; set++)
                    if (name == "sampling_delay_s")
                        sampling_delay_ps[set][i] = file_values[i] * 1.0e12;
                    else
                        line_delay_ps[set][i] = file_values[i] * 1.0e12;
        end
    endfunction
