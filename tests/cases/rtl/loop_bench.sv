`timescale 1ps / 1ps

module loop_bench;

    localparam int  LANES = 17;
    localparam real UI    = 62.5;
    localparam int  DEPTH = 4096;

    // case settings
    real table_ui       = 2.5;
    real eye_width      = 0.45;
    real eye_height_mv  = 60.0;
    real centre_mv      = 100.0;
    real skew_ps        = 0.0;
    real drift_ps_us    = 0.0;
    real rx_phase_ps    = 137.0;
    real clock_gap_ps   = 40000.0;
    real run_us         = 30.0;
    real echo_stop_us   = -1.0;
    int  dead_mask      = 0;
    int  no_clock       = 0;
    int  mode_switch_us = -1;
    int  seed           = 1;
    int  interval       = 0;
    int  stop_words     = 0;
    int  echo_stop_state = -1;
    int  clock_stop_lane = -1;
    real clock_stop_us  = 0.0;

    logic tx_clk1 = 1'b0;
    logic tx_clk2 = 1'b0;
    logic rx_clk1 = 1'b0;
    logic reset   = 1'b1;

    logic [16*16-1:0]   tx_payload;
    logic [7:0]         rx_to_tx;
    logic [3:0]         tx_to_rx;
    logic [3:0]         echo_seen;
    logic [LANES*8-1:0] tx_bits;
    logic               tx_long;

    logic [LANES-1:0]   lane_clk2 = '0;
    logic [LANES*8-1:0] lane_bits = '0;
    logic [LANES-1:0]   lane_phase;
    logic [LANES*6-1:0] deskew_code;
    logic [5:0]         trim_code;
    logic               rx_long;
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

    tx_logic sender (
        .clk1(tx_clk1), .clk2(tx_clk2), .reset(reset), .payload(tx_payload),
        .sideband_in(rx_to_tx), .sideband_out(tx_to_rx), .lane_bits(tx_bits), .long_mode(tx_long)
    );

    rx_logic #(.INTERVAL_DEFAULT(2000)) receiver (
        .clk1(rx_clk1), .reset(reset), .lane_clk2(lane_clk2), .lane_bits(lane_bits),
        .lane_phase(lane_phase), .deskew_code(deskew_code), .trim_code(trim_code),
        .long_mode(rx_long), .sideband_out(rx_to_tx), .sideband_in(echo_seen),
        .payload(rx_payload), .payload_valid(payload_valid), .active(active), .failed(failed),
        .reg_write(reg_write), .reg_read(reg_read), .reg_address(reg_address),
        .reg_write_data(reg_write_data), .reg_read_data(reg_read_data), .reg_refused(reg_refused)
    );

    // the echo can be frozen to plant a time-out
    logic echo_frozen = 1'b0;
    always @(receiver.sequencer.state)
        if (echo_stop_state >= 0 && receiver.sequencer.state == echo_stop_state)
            echo_frozen = 1'b1;
    logic [3:0] echo_hold = '0;
    always @(tx_to_rx or echo_frozen)
        if (!echo_frozen)
            echo_hold = tx_to_rx;
    assign echo_seen = echo_hold;

    // clocks
    always #500 tx_clk1 = ~tx_clk1;
    always #250 tx_clk2 = ~tx_clk2;
    initial begin
        #(rx_phase_ps);
        forever #500 rx_clk1 = ~rx_clk1;
    end

    // payload: the cycle count and the lane number
    int tx_cycle = 0;
    always @(posedge tx_clk1) begin
        tx_cycle <= tx_cycle + 1;
        for (int n = 0; n < 16; n++)
            tx_payload[16*n +: 16] <= {12'(tx_cycle), 4'(n)};
    end

    // bits on the wire, bit b launched at b UI
    logic sent [LANES][DEPTH];
    longint group_count = 0;
    always @(posedge tx_clk2) begin
        for (int n = 0; n < LANES; n++)
            for (int i = 0; i < 8; i++)
                sent[n][(8 * group_count + i) % DEPTH] = tx_bits[8*n + i];
        group_count = group_count + 1;
    end

    // sampling delay of a code, slightly bent
    function automatic real delay_of(input int code);
        real x;
        x = code / 63.0;
        return UI * table_ui * (x + 0.15 * x * (1.0 - x));
    endfunction

    real lane_offset [LANES];
    real lane_centre [LANES];
    real drift = 0.0;
    real gap_end = -1.0;

    always @(tx_long) gap_end = $realtime + clock_gap_ps;

    initial begin
        forever begin
            #1000;
            if (active)
                drift = drift + drift_ps_us / 1000.0;
        end
    end

    for (genvar n = 0; n < LANES; n++) begin : lane
        int code;
        assign code = deskew_code[6*n +: 6];
        assign lane_phase[n] = ($rtoi(delay_of(code) / (2.0 * UI) * 1000.0) % 1000) < 500;

        initial begin
            longint k;
            real edge_time;
            real position;
            longint bit_index;
            real level;
            int  state;
            state = seed * 97 + n;
            k = 0;
            #1;
            forever begin
                // group k is complete at the edge 8k+8
                edge_time = 2000.0 + (8 * k + 8) * UI + lane_offset[n] + drift + delay_of(code);
                if (edge_time > $realtime)
                    #(edge_time - $realtime);
                else
                    #1;
                if (no_clock || $realtime < gap_end ||
                    (n == clock_stop_lane && $realtime >= clock_stop_us * 1.0e6)) begin
                    k = k + 1;
                    continue;
                end
                level = 5.0 * ((trim_code > 40) ? 40 : trim_code);
                for (int i = 0; i < 8; i++) begin
                    position = (8 * k + i) + (lane_offset[n] + drift + delay_of(code) - lane_centre[n]) / UI;
                    bit_index = longint'($floor(position + 0.5));
                    if (((dead_mask >> n) & 1) == 0 && bit_index >= 0 &&
                        ($abs(position - bit_index) < eye_width / 2.0) &&
                        ($abs(level - centre_mv) < eye_height_mv / 2.0))
                        lane_bits[8*n + i] = sent[n][bit_index % DEPTH];
                    else
                        lane_bits[8*n + i] = $urandom(state) & 1;
                    state = state + 1;
                end
                lane_clk2[n] = 1'b1;
                #250 lane_clk2[n] = 1'b0;
                k = k + 1;
            end
        end
    end

    // hops: two-bit slips either way
    int hops = 0;
    always @(posedge rx_clk1)
        hops = hops + $countones(receiver.slip_two) + $countones(receiver.advance_two);

    // received payload against the cycle count
    int words = 0;
    int payload_errors = 0;
    logic [11:0] last_cycle;
    logic have_last = 1'b0;
    always @(posedge rx_clk1) begin
        if (payload_valid) begin
            for (int n = 0; n < 16; n++) begin
                if (rx_payload[16*n +: 4] != 4'(n) || rx_payload[16*n + 4 +: 12] != rx_payload[4 +: 12])
                    payload_errors = payload_errors + 1;
            end
            if (have_last && rx_payload[4 +: 12] != 12'(last_cycle + 1))
                payload_errors = payload_errors + 1;
            last_cycle = rx_payload[4 +: 12];
            have_last  = 1'b1;
            words = words + 1;
        end else begin
            have_last = 1'b0;
        end
    end

    task automatic write_register(input logic [4:0] address, input logic [31:0] value);
        @(negedge rx_clk1);
        reg_address    = address;
        reg_write_data = value;
        reg_write      = 1'b1;
        @(negedge rx_clk1);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [31:0] value);
        @(negedge rx_clk1);
        reg_address = address;
        reg_read    = 1'b1;
        @(negedge rx_clk1);
        reg_read = 1'b0;
        value    = reg_read_data;
    endtask

    logic [31:0] status;
    logic [31:0] repair;
    logic [31:0] dead;
    logic [31:0] hop_flags;
    int          active_at = -1;
    int          mode_done = 0;

    always @(posedge active)
        if (active_at < 0)
            active_at = int'($realtime / 1000.0);

    initial begin
        void'($value$plusargs("table_ui=%f", table_ui));
        void'($value$plusargs("eye_width=%f", eye_width));
        void'($value$plusargs("eye_height_mv=%f", eye_height_mv));
        void'($value$plusargs("centre_mv=%f", centre_mv));
        void'($value$plusargs("skew_ps=%f", skew_ps));
        void'($value$plusargs("drift_ps_us=%f", drift_ps_us));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("echo_stop_us=%f", echo_stop_us));
        void'($value$plusargs("dead_mask=%d", dead_mask));
        void'($value$plusargs("no_clock=%d", no_clock));
        void'($value$plusargs("mode_switch_us=%d", mode_switch_us));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("interval=%d", interval));
        void'($value$plusargs("stop_words=%d", stop_words));
        void'($value$plusargs("echo_stop_state=%d", echo_stop_state));
        void'($value$plusargs("clock_stop_lane=%d", clock_stop_lane));
        void'($value$plusargs("clock_stop_us=%f", clock_stop_us));
        for (int n = 0; n < LANES; n++) begin
            lane_offset[n] = skew_ps * n / (LANES - 1);
            lane_centre[n] = 23.0 + 7.0 * ((n * 5) % 9);
        end

        #3300 reset = 1'b0;
        #20000;
        if (interval > 0)
            write_register(5'h02, interval);
        fork
            begin
                if (echo_stop_us >= 0.0) begin
                    #(echo_stop_us * 1.0e6);
                    echo_frozen = 1'b1;
                end
            end
            begin
                if (mode_switch_us >= 0) begin
                    #(mode_switch_us * 1.0e6);
                    write_register(5'h00, 32'd1);
                    mode_done = 1;
                end
            end
        join_none

        // run to the stop time, a failure, or enough payload
        fork
            #(run_us * 1.0e6);
            wait (failed === 1'b1);
            wait (stop_words > 0 && words >= stop_words);
        join_any
        disable fork;
        read_register(5'h03, status);
        read_register(5'h04, repair);
        read_register(5'h06, dead);
        read_register(5'h08, hop_flags);
        $display("state = %0d", status[3:0]);
        $display("cause = %0d", status[7:4]);
        $display("failed_state = %0d", status[11:8]);
        $display("active = %0d", active);
        $display("failed = %0d", failed);
        $display("repair = %0d", repair[0]);
        $display("repair_lane = %0d", repair[4:1]);
        $display("no_spare = %0d", repair[5]);
        $display("dead = %0d", dead);
        $display("hop_flags = %0d", hop_flags);
        $display("trim = %0d", trim_code);
        $display("tx_long_mode = %0d", tx_long);
        $display("rx_long_mode = %0d", rx_long);
        $display("active_ns = %0d", active_at);
        $display("words = %0d", words);
        $display("payload_errors = %0d", payload_errors);
        $display("hops = %0d", hops);
        for (int n = 0; n < LANES; n++)
            $display("code %0d = %0d", n, deskew_code[6*n +: 6]);
        $finish;
    end

endmodule
