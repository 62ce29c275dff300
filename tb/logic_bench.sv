`timescale 1ps / 10fs

module logic_bench;

    localparam int LANES = 17;
    localparam int WORDS = 256;
    localparam int WRITES = 16;
    localparam int STATUS_ADDRESS = 3;
    localparam int HOP_CODES = 24;

    // case settings
    real    stop_ps;
    real    settle_stop_ps;
    real    settle_from_ps;
    real    reset_release_ps;
    real    rx_phase_ps;
    real    sideband_delay_ps;
    real    stuck_rx_to_tx_ps;
    real    stuck_tx_to_rx_ps;
    integer stuck_rx_to_tx_value;
    integer stuck_tx_to_rx_value;
    real    trace_ps;
    integer write_count;
    real    write_ps [0:WRITES-1];
    integer write_address [0:WRITES-1];
    longint write_data [0:WRITES-1];
    real    file_values [0:4095];

    // clocks and resets
    logic tx_clk1 = 1'b0;
    logic tx_clk2 = 1'b0;
    logic rx_clk1 = 1'b0;
    logic tx_reset = 1'b1;
    logic rx_reset = 1'b1;

    // die to die
    logic [16*16-1:0]   tx_payload;
    logic [7:0]         tx_sideband_in;
    logic [3:0]         tx_sideband_out;
    logic [LANES*8-1:0] tx_lane_bits;
    logic               tx_long_mode;

    logic [LANES-1:0]   lane_clk2;
    logic [LANES*8-1:0] lane_bits;
    logic [LANES-1:0]   lane_phase;
    logic [LANES*6-1:0] deskew_code;
    logic [5:0]         trim_code;
    logic               rx_long_mode;
    logic [7:0]         rx_sideband_out;
    logic [3:0]         rx_sideband_in;
    logic [16*16-1:0]   rx_payload;
    logic               payload_valid;
    logic               active;
    logic               failed;
    logic               reg_write = 1'b0;
    logic               reg_read = 1'b0;
    logic [4:0]         reg_address = '0;
    logic [31:0]        reg_write_data = '0;
    logic [31:0]        reg_read_data;
    logic               reg_refused;

    tx_logic #(.LANES(LANES)) transmit (
        .clk1(tx_clk1), .clk2(tx_clk2), .reset(tx_reset), .payload(tx_payload),
        .sideband_in(tx_sideband_in), .sideband_out(tx_sideband_out),
        .lane_bits(tx_lane_bits), .long_mode(tx_long_mode)
    );

    rx_logic #(.LANES(LANES)) receive (
        .clk1(rx_clk1), .reset(rx_reset), .lane_clk2(lane_clk2), .lane_bits(lane_bits),
        .lane_phase(lane_phase), .deskew_code(deskew_code), .trim_code(trim_code),
        .long_mode(rx_long_mode), .sideband_out(rx_sideband_out), .sideband_in(rx_sideband_in),
        .payload(rx_payload), .payload_valid(payload_valid), .active(active), .failed(failed),
        .reg_write(reg_write), .reg_read(reg_read), .reg_address(reg_address),
        .reg_write_data(reg_write_data), .reg_read_data(reg_read_data), .reg_refused(reg_refused)
    );

    link_model #(.LANES(LANES)) link (
        .tx_clk2(tx_clk2), .tx_lane_bits(tx_lane_bits), .tx_long_mode(tx_long_mode),
        .deskew_code(deskew_code), .trim_code(trim_code), .rx_long_mode(rx_long_mode),
        .lane_clk2(lane_clk2), .lane_bits(lane_bits), .lane_phase(lane_phase)
    );

    // settings
    string settings_path;
    initial begin
        integer fd;
        integer status;
        integer count;
        string  name;
        string  rest;
        stop_ps = 20.0e6;
        settle_stop_ps = -1.0;
        settle_from_ps = 0.0;
        reset_release_ps = 20000.0;
        rx_phase_ps = 317.0;
        sideband_delay_ps = 2000.0;
        stuck_rx_to_tx_ps = -1.0;
        stuck_tx_to_rx_ps = -1.0;
        trace_ps = -1.0;
        write_count = 0;
        if (!$value$plusargs("settings=%s", settings_path)) begin
            $display("FATAL: no +settings file");
            $finish;
        end
        fd = $fopen(settings_path, "r");
        if (fd == 0) begin
            $display("FATAL: cannot open %s", settings_path);
            $finish;
        end
        forever begin
            status = $fscanf(fd, "%s", name);
            if (status != 1)
                break;
            if (name.substr(0, 0) == "#") begin
                status = $fgets(rest, fd);
                continue;
            end
            status = $fscanf(fd, "%d", count);
            if (status != 1 || count < 1 || count > 4096) begin
                $display("FATAL: %s: bad count after %s", settings_path, name);
                $finish;
            end
            for (int i = 0; i < count; i++)
                if ($fscanf(fd, "%g", file_values[i]) != 1) begin
                    $display("FATAL: %s: %s holds fewer than %0d values", settings_path, name, count);
                    $finish;
                end
            if (name == "stop_s")
                stop_ps = file_values[0] * 1.0e12;
            else if (name == "settle_stop_s") begin
                settle_stop_ps = file_values[0] * 1.0e12;
                settle_from_ps = file_values[1] * 1.0e12;
            end
            else if (name == "reset_release_s")
                reset_release_ps = file_values[0] * 1.0e12;
            else if (name == "rx_clock_phase_s")
                rx_phase_ps = file_values[0] * 1.0e12;
            else if (name == "sideband_delay_s")
                sideband_delay_ps = file_values[0] * 1.0e12;
            else if (name == "stuck_rx_to_tx_s") begin
                stuck_rx_to_tx_ps = file_values[0] * 1.0e12;
                stuck_rx_to_tx_value = int'(file_values[1]);
            end else if (name == "stuck_tx_to_rx_s") begin
                stuck_tx_to_rx_ps = file_values[0] * 1.0e12;
                stuck_tx_to_rx_value = int'(file_values[1]);
            end
            else if (name == "trace_s")
                trace_ps = file_values[0] * 1.0e12;
            else if (name == "writes") begin
                if (count % 3 != 0 || count / 3 > WRITES) begin
                    $display("FATAL: writes holds %0d values, not up to %0d triples", count, WRITES);
                    $finish;
                end
                write_count = count / 3;
                for (int i = 0; i < write_count; i++) begin
                    write_ps[i] = file_values[3 * i] * 1.0e12;
                    write_address[i] = int'(file_values[3 * i + 1]);
                    write_data[i] = longint'(file_values[3 * i + 2]);
                end
            end
        end
        $fclose(fd);
    end

    // sending die's clocks, and the receiving die's own word clock at its phase
    initial
        forever begin
            tx_clk1 = 1'b1;
            tx_clk2 = 1'b1;
            #250.0 tx_clk2 = 1'b0;
            #250.0 tx_clk2 = 1'b1;
            tx_clk1 = 1'b0;
            #250.0 tx_clk2 = 1'b0;
            #250.0;
        end

    initial begin
        #1;
        #(rx_phase_ps);
        forever begin
            rx_clk1 = 1'b1;
            #500.0;
            rx_clk1 = 1'b0;
            #500.0;
        end
    end

    initial begin
        #1;
        #(reset_release_ps);
        tx_reset = 1'b0;
        rx_reset = 1'b0;
    end

    // sideband wires with their delay; either can stick from a set time, at a set value or at its last
    logic rx_to_tx_stuck = 1'b0;
    logic tx_to_rx_stuck = 1'b0;
    initial begin
        tx_sideband_in = '0;
        rx_sideband_in = '0;
    end

    always @(rx_sideband_out)
        if (!rx_to_tx_stuck)
            tx_sideband_in <= #(sideband_delay_ps) rx_sideband_out;

    always @(tx_sideband_out)
        if (!tx_to_rx_stuck)
            rx_sideband_in <= #(sideband_delay_ps) tx_sideband_out;

    initial begin
        #2;
        if (stuck_rx_to_tx_ps >= 0.0) begin
            #(stuck_rx_to_tx_ps);
            rx_to_tx_stuck = 1'b1;
            if (stuck_rx_to_tx_value >= 0)
                tx_sideband_in <= #(sideband_delay_ps) 8'(stuck_rx_to_tx_value);
        end
    end

    initial begin
        #2;
        if (stuck_tx_to_rx_ps >= 0.0) begin
            #(stuck_tx_to_rx_ps);
            tx_to_rx_stuck = 1'b1;
            if (stuck_tx_to_rx_value >= 0)
                rx_sideband_in <= #(sideband_delay_ps) 4'(stuck_tx_to_rx_value);
        end
    end

    // payload, a different word on each lane and cycle
    function automatic logic [15:0] payload_word(input longint cycle, input int lane);
        logic [31:0] mixed;
        mixed = 32'(cycle) * 32'h9e3779b1 + 32'(lane) * 32'h85ebca6b + 32'h165667b1;
        mixed = mixed ^ (mixed >> 15);
        mixed = mixed * 32'h2c1b3c6d;
        mixed = mixed ^ (mixed >> 12);
        return mixed[15:0];
    endfunction

    longint sent_cycle = 0;
    logic [16*16-1:0] sent_words [0:WORDS-1];

    always @(negedge tx_clk1) begin
        for (int lane = 0; lane < 16; lane++)
            tx_payload[16 * lane +: 16] <= payload_word(sent_cycle, lane);
        sent_words[sent_cycle % WORDS] <= {payload_word(sent_cycle, 15), payload_word(sent_cycle, 14),
                                           payload_word(sent_cycle, 13), payload_word(sent_cycle, 12),
                                           payload_word(sent_cycle, 11), payload_word(sent_cycle, 10),
                                           payload_word(sent_cycle, 9), payload_word(sent_cycle, 8),
                                           payload_word(sent_cycle, 7), payload_word(sent_cycle, 6),
                                           payload_word(sent_cycle, 5), payload_word(sent_cycle, 4),
                                           payload_word(sent_cycle, 3), payload_word(sent_cycle, 2),
                                           payload_word(sent_cycle, 1), payload_word(sent_cycle, 0)};
        sent_cycle <= sent_cycle + 1;
    end

    initial tx_payload = '0;

    // payload check at one latency for all lanes, found again after each training
    integer latency = -1;
    longint payload_words = 0;
    longint payload_errors = 0;
    longint payload_unlocked = 0;
    longint stopped_words = 0;
    longint stopped_errors = 0;
    integer payload_lane_errors [0:15];
    initial
        for (int lane = 0; lane < 16; lane++)
            payload_lane_errors[lane] = 0;

    always @(negedge rx_clk1) begin
        integer found;
        if (!active) begin
            latency <= -1;
        end else if (payload_valid) begin
            if (latency < 0) begin
                found = -1;
                for (int back = 1; back < WORDS - 8 && found < 0; back++)
                    if (sent_cycle - back >= 0 && sent_words[(sent_cycle - back) % WORDS] == rx_payload)
                        found = back;
                if (found < 0)
                    payload_unlocked <= payload_unlocked + 1;
                else begin
                    latency <= found;
                    payload_words <= payload_words + 1;
                end
            end else begin
                payload_words <= payload_words + 1;
                for (int lane = 0; lane < 16; lane++)
                    if (sent_words[(sent_cycle - latency) % WORDS][16 * lane +: 16] != rx_payload[16 * lane +: 16]) begin
                        payload_errors = payload_errors + 1;
                        payload_lane_errors[lane] += 1;
                    end
                // valid words after the forwarded clock stops, which only the FIFOs still hold
                if (link.clock_stop_start_ps >= 0.0 && $realtime >= link.clock_stop_start_ps) begin
                    stopped_words += 1;
                    if (sent_words[(sent_cycle - latency) % WORDS] != rx_payload)
                        stopped_errors += 1;
                end
            end
        end
    end

    // training events
    real    active_times [0:15];
    integer activations = 0;
    real    failed_time = -1.0;
    integer refused_pulses = 0;
    integer hops = 0;
    integer recentre_moves = 0;
    logic [LANES*6-1:0] previous_code = '0;
    real    settled_ps = -1.0;

    always @(posedge active) begin
        if (activations < 16)
            active_times[activations] = $realtime;
        activations += 1;
        settled_ps = $realtime;
    end

    always @(posedge failed) begin
        failed_time = $realtime;
        settled_ps = $realtime;
    end

    always @(posedge rx_clk1)
        if (reg_refused)
            refused_pulses += 1;

    // A lane whose code ends a recentring slot 24 codes or more from where the slot began has hopped by a
    // clock period, which is 24 codes or more on any table up to 4 UI. The logic may walk there in smaller
    // steps while the slot's pattern runs, so the code is compared across the whole slot; a hop undone by
    // the reverse move nets to nothing. Single code steps outside that count are recentring moves.
    integer hops_up [0:LANES-1];
    integer hops_down [0:LANES-1];
    logic [LANES*6-1:0] slot_code = '0;
    logic               slot_open = 1'b0;
    initial
        for (int lane = 0; lane < LANES; lane++) begin
            hops_up[lane] = 0;
            hops_down[lane] = 0;
        end

    always @(tx_sideband_out) begin
        integer step;
        if (activations > 0) begin
            if (!slot_open && tx_sideband_out[2:1] != 2'd0) begin
                slot_open = 1'b1;
                slot_code = deskew_code;
            end else if (slot_open && tx_sideband_out[2:1] == 2'd0) begin
                slot_open = 1'b0;
                for (int lane = 0; lane < LANES; lane++) begin
                    step = int'(deskew_code[6 * lane +: 6]) - int'(slot_code[6 * lane +: 6]);
                    if (step >= HOP_CODES) begin
                        hops += 1;
                        hops_up[lane] += 1;
                    end else if (step <= -HOP_CODES) begin
                        hops += 1;
                        hops_down[lane] += 1;
                    end
                end
            end
        end
    end

    always @(deskew_code) begin
        if (activations > 0)
            for (int lane = 0; lane < LANES; lane++)
                if (deskew_code[6 * lane +: 6] != previous_code[6 * lane +: 6])
                    recentre_moves += 1;
        previous_code = deskew_code;
    end

    // register port on the receiving die's clock; writes at their times, reads for the trace and the dump
    integer next_write = 0;
    integer read_pending = -1;
    integer dump_address = -1;
    logic [31:0] registers [0:31];
    logic [31:0] status_seen = '0;
    real next_trace = 0.0;
    integer traced_errors = 0;

    always @(negedge rx_clk1) begin
        if (read_pending >= 0) begin
            if (read_pending == STATUS_ADDRESS)
                status_seen = reg_read_data;
            if (dump_address >= 0)
                registers[read_pending] = reg_read_data;
        end
        reg_write <= 1'b0;
        reg_read <= 1'b0;
        read_pending = -1;
        if (next_write < write_count && $realtime >= write_ps[next_write]) begin
            reg_write <= 1'b1;
            reg_address <= 5'(write_address[next_write]);
            reg_write_data <= 32'(write_data[next_write]);
            next_write += 1;
        end else if (dump_address >= 0 && dump_address < 32) begin
            reg_read <= 1'b1;
            reg_address <= 5'(dump_address);
            read_pending = dump_address;
            dump_address += 1;
        end else if (dump_address < 0) begin
            reg_read <= 1'b1;
            reg_address <= 5'(STATUS_ADDRESS);
            read_pending = STATUS_ADDRESS;
        end
    end

    // training trace of one lane
    always @(negedge rx_clk1)
        if (trace_ps > 0.0 && $realtime >= next_trace) begin
            $display("trace %0.0f %0d %0d %0d %0d", $realtime, status_seen[3:0], trim_code,
                     deskew_code[6 * link.trace_lane +: 6], link.check_errors[link.trace_lane] - traced_errors);
            traced_errors = link.check_errors[link.trace_lane];
            next_trace = next_trace + trace_ps;
        end

    // end of the case: read every register, then report
    initial begin
        #2;
        forever begin
            #(10000.0);
            if ($realtime >= stop_ps)
                break;
            if (settle_stop_ps >= 0.0 && failed && $realtime >= failed_time + settle_stop_ps)
                break;
            if (settle_stop_ps >= 0.0 && active && settled_ps >= settle_from_ps
                && $realtime >= settled_ps + settle_stop_ps)
                break;
        end
        dump_address = 0;
        wait (dump_address == 32);
        #(3000.0);
        report();
        $finish;
    end

    task automatic report();
        $display("result time_s 1 %g", $realtime * 1.0e-12);
        $display("result active 1 %0d", active);
        $display("result failed 1 %0d", failed);
        $display("result trim 1 %0d", trim_code);
        $write("result codes %0d", LANES);
        for (int lane = 0; lane < LANES; lane++)
            $write(" %0d", deskew_code[6 * lane +: 6]);
        $write("\n");
        $write("result active_times_s %0d", activations < 16 ? activations + 1 : 17);
        $write(" %g", reset_release_ps * 1.0e-12);
        for (int i = 0; i < activations && i < 16; i++)
            $write(" %g", active_times[i] * 1.0e-12);
        $write("\n");
        $display("result failed_time_s 1 %g", failed_time < 0.0 ? -1.0 : failed_time * 1.0e-12);
        $display("result payload_words 1 %0d", payload_words);
        $display("result payload_errors 1 %0d", payload_errors);
        $display("result payload_unlocked 1 %0d", payload_unlocked);
        $display("result stopped_words 1 %0d", link.clock_stop_start_ps >= 0.0 ? stopped_words : -1);
        $display("result stopped_errors 1 %0d", link.clock_stop_start_ps >= 0.0 ? stopped_errors : -1);
        $write("result payload_lane_errors 16");
        for (int lane = 0; lane < 16; lane++)
            $write(" %0d", payload_lane_errors[lane]);
        $write("\n");
        $display("result refused_pulses 1 %0d", refused_pulses);
        $display("result hops 1 %0d", hops);
        $write("result net_hops %0d", LANES);
        for (int lane = 0; lane < LANES; lane++)
            $write(" %0d", hops_up[lane] - hops_down[lane]);
        $write("\n");
        $display("result recentre_moves 1 %0d", recentre_moves);
        $display("result rail_difference_pp_v 1 %g", link.rail_max > link.rail_min ? link.rail_max - link.rail_min : 0.0);
        $display("result rail_difference_model_pp_v 1 %g", link.rail_pp_expected);
        $write("result merged_edges %0d", LANES);
        for (int lane = 0; lane < LANES; lane++)
            $write(" %0d", link.merged_edges[lane]);
        $write("\n");
        $write("result registers 32");
        for (int address = 0; address < 32; address++)
            $write(" %0d", registers[address]);
        $write("\n");
        $display("result end 1 1");
    endtask

endmodule
