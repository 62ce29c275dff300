`timescale 1ps / 1ps

module deskew_search_bench;

    localparam int LANES = 17;

    real table_ui  = 2.0;
    real eye_width = 0.45;
    real bend      = 0.0;
    real shift     = 0.0;
    real line_ui   = 0.0;
    int  hop_test  = 0;
    real spread    = 1.0;
    int  odd_lane  = -1;
    real odd_shift = 0.0;
    real odd_width = 0.45;
    real odd_line  = 0.0;

    logic               clk = 1'b0;
    logic               reset = 1'b1;
    logic               set_all = 1'b0;
    logic               sweep_start = 1'b0;
    logic               sweep_step = 1'b0;
    logic [LANES-1:0]   lane_pass;
    logic [LANES-1:0]   lane_phase;
    logic               busy;
    logic [LANES-1:0]   lane_found;
    logic               use_chosen = 1'b0;
    logic               probe_low = 1'b0;
    logic               probe_high = 1'b0;
    logic               recentre = 1'b0;
    logic [LANES-1:0]   low_pass = '0;
    logic [LANES-1:0]   high_pass = '0;
    logic               hop = 1'b0;
    logic               hop_retry = 1'b0;
    logic [3:0]         retry_index = 4'd0;
    logic               hop_settle = 1'b0;
    logic               hop_undo = 1'b0;
    logic [LANES-1:0]   slip_two;
    logic [LANES-1:0]   advance_two;
    logic [LANES-1:0]   hopped;
    logic [LANES*6-1:0] code;
    logic [LANES-1:0]   slip_seen;
    logic [LANES-1:0]   advance_seen;

    deskew_search #(.LANES(LANES)) search (
        .clk(clk), .reset(reset),
        .set_all(set_all), .set_value(6'd0), .sweep_start(sweep_start), .sweep_step(sweep_step),
        .lane_pass(lane_pass), .lane_phase(lane_phase), .busy(busy), .lane_found(lane_found),
        .use_chosen(use_chosen), .probe_low(probe_low), .probe_high(probe_high),
        .recentre(recentre), .low_pass(low_pass), .high_pass(high_pass),
        .hop(hop), .hop_enable({LANES{1'b1}}), .bit_delay({LANES{6'd20}}),
        .hop_retry(hop_retry), .retry_index(retry_index), .hop_settle(hop_settle),
        .hop_undo(hop_undo), .hop_lanes({LANES{1'b1}}),
        .slip_two(slip_two), .advance_two(advance_two), .hopped(hopped),
        .code(code)
    );

    always #500 clk = ~clk;

    // Table model: sampling delay in UI, eye centred half a UI from the
    // lane's phase. The line's own delay, which sets the phase output, is
    // the sampling delay less a constant.
    function automatic real delay_ui(input int value);
        real x;
        x = value / 63.0;
        return table_ui * (x + bend * x * (1.0 - x));
    endfunction

    function automatic real fraction(input real value);
        return value - $floor(value);
    endfunction

    // One lane may differ from the others in its eye's phase and width and
    // in its line's own delay.
    always @* begin
        for (int n = 0; n < LANES; n++) begin
            if (n == odd_lane) begin
                lane_pass[n]  = ($abs(fraction(delay_ui(code[6*n +: 6]) + odd_shift / LANES) - 0.5) < odd_width / 2.0);
                lane_phase[n] = (fraction((odd_line + delay_ui(code[6*n +: 6])) / 2.0) < 0.5);
            end else begin
                lane_pass[n]  = ($abs(fraction(delay_ui(code[6*n +: 6]) + (spread * n + shift) / LANES) - 0.5) <
                                 eye_width / 2.0);
                lane_phase[n] = (fraction((line_ui + delay_ui(code[6*n +: 6])) / 2.0) < 0.5);
            end
        end
    end

    always @(posedge clk) begin
        slip_seen    <= slip_seen | slip_two;
        advance_seen <= advance_seen | advance_two;
    end

    // largest change of any lane's code from one cycle to the next, after the sweep
    logic [LANES*6-1:0] last_code;
    int                 largest_step = 0;
    logic               watching = 1'b0;
    always @(posedge clk) begin
        if (watching)
            for (int n = 0; n < LANES; n++) begin
                int change;
                change = int'(code[6*n +: 6]) - int'(last_code[6*n +: 6]);
                if (change < 0)
                    change = -change;
                if (change > largest_step)
                    largest_step = change;
            end
        last_code <= code;
    end

    typedef enum {START, CHOSEN, PROBE_LOW, PROBE_HIGH, RECENTRE, HOP, RETRY, SETTLE, UNDO} command_t;

    task automatic pulse(input command_t command);
        @(negedge clk);
        case (command)
            START:      sweep_start = 1'b1;
            CHOSEN:     use_chosen = 1'b1;
            PROBE_LOW:  probe_low = 1'b1;
            PROBE_HIGH: probe_high = 1'b1;
            RECENTRE:   recentre = 1'b1;
            HOP:        hop = 1'b1;
            RETRY:      hop_retry = 1'b1;
            SETTLE:     hop_settle = 1'b1;
            default:    hop_undo = 1'b1;
        endcase
        @(negedge clk);
        sweep_start = 1'b0;
        use_chosen  = 1'b0;
        probe_low   = 1'b0;
        probe_high  = 1'b0;
        recentre    = 1'b0;
        hop         = 1'b0;
        hop_retry   = 1'b0;
        hop_settle  = 1'b0;
        hop_undo    = 1'b0;
        @(negedge clk);
        while (busy) @(negedge clk);
        // the slip pulses leave a cycle after the last lane
        repeat (3) @(negedge clk);
    endtask

    task automatic show(input string name);
        for (int n = 0; n < LANES; n++)
            $display("%s %0d = %0d", name, n, code[6*n +: 6]);
    endtask

    task automatic pulses(input string name);
        for (int n = 0; n < LANES; n++) begin
            $display("%s slip %0d = %0d", name, n, slip_seen[n]);
            $display("%s advance %0d = %0d", name, n, advance_seen[n]);
        end
        slip_seen    = '0;
        advance_seen = '0;
    endtask

    task automatic hop_from(input string name);
        slip_seen    = '0;
        advance_seen = '0;
        show({name, " before"});
        pulse(HOP);
        show({name, " after"});
        pulses({name, " hop"});
        pulse(UNDO);
        show({name, " undone"});
        pulses({name, " undo"});
    endtask

    initial begin
        void'($value$plusargs("table_ui=%f", table_ui));
        void'($value$plusargs("eye_width=%f", eye_width));
        void'($value$plusargs("bend=%f", bend));
        void'($value$plusargs("shift=%f", shift));
        void'($value$plusargs("line_ui=%f", line_ui));
        void'($value$plusargs("hop_test=%d", hop_test));
        void'($value$plusargs("spread=%f", spread));
        void'($value$plusargs("odd_lane=%d", odd_lane));
        void'($value$plusargs("odd_shift=%f", odd_shift));
        void'($value$plusargs("odd_width=%f", odd_width));
        void'($value$plusargs("odd_line=%f", odd_line));
        slip_seen    = '0;
        advance_seen = '0;
        #1700 reset = 1'b0;

        // sweep as the sequencer runs it, a measurement of 20 cycles a code
        pulse(START);
        for (int step = 0; step < 64; step++) begin
            repeat (18) @(negedge clk);
            @(negedge clk) sweep_step = 1'b1;
            @(negedge clk) sweep_step = 1'b0;
        end
        @(negedge clk);
        while (busy) @(negedge clk);
        pulse(CHOSEN);
        show("chosen");
        for (int n = 0; n < LANES; n++)
            $display("found %0d = %0d", n, lane_found[n]);

        if (hop_test == 2) begin
            // the reach from the probes either side of the chosen code
            pulse(PROBE_LOW);
            show("probe low");
            pulse(PROBE_HIGH);
            show("probe high");

            // every trial of the landing search around the chosen code
            for (int index = 0; index < 16; index++) begin
                retry_index = 4'(index);
                pulse(RETRY);
                show($sformatf("retry %0d", index));
            end

            // a hop from the bottom, its landing's neighbour taken as the
            // lane's code, then a second hop by the distance so measured
            low_pass  = '1;
            high_pass = '0;
            repeat (64) pulse(RECENTRE);
            slip_seen    = '0;
            advance_seen = '0;
            show("first before");
            pulse(HOP);
            show("first landing");
            pulses("first hop");
            retry_index = 4'd0;
            pulse(RETRY);
            pulse(SETTLE);
            pulse(CHOSEN);
            show("settled");
            repeat (64) pulse(RECENTRE);
            show("second before");
            pulse(HOP);
            show("second landing");
            pulses("second hop");

            // a landing search given up: the undo returns to the code before the hop
            retry_index = 4'd1;
            pulse(RETRY);
            show("given up trial");
            pulse(UNDO);
            show("given up");
            pulses("given up undo");
        end else if (hop_test != 0) begin
            watching = 1'b1;
            // walk every lane to the bottom of the line, then the top
            low_pass  = '1;
            high_pass = '0;
            repeat (64) pulse(RECENTRE);
            hop_from("low");
            low_pass  = '0;
            high_pass = '1;
            repeat (64) pulse(RECENTRE);
            hop_from("high");
            $display("largest_step = %0d", largest_step);
        end
        $finish;
    end

endmodule
