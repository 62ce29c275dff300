`timescale 1ps / 1ps

module train_seq #(
    parameter int LANES              = 17,
    parameter int SETTLE_CYCLES      = 8,
    parameter int DWELL_CYCLES       = 8,
    parameter int WATCH_CYCLES       = 10,
    parameter int GUARD_CYCLES       = 16,
    parameter int PAYLOAD_DELAY      = 16,
    parameter int COARSE_FIRST       = 4,
    parameter int COARSE_SPACING     = 9,
    parameter int COARSE_CODES       = 7,
    parameter int COARSE_TAP_STEP    = 4,
    parameter int TRIM_SETTLE_CYCLES = 128,
    parameter int RESET_TIMEOUT      = 512,
    parameter int CLOCK_TIMEOUT      = 8192,
    parameter int COARSE_TIMEOUT     = 8192,
    parameter int DESKEW_TIMEOUT     = 2048,
    parameter int FINE_TIMEOUT       = 8192,
    parameter int ALIGN_TIMEOUT      = 1024,
    parameter int REPAIR_TIMEOUT     = 512,
    parameter int SLOT_TIMEOUT       = 1024,
    parameter int RETRIES            = 12
) (
    input  logic               clk,
    input  logic               reset,

    input  logic               long_mode_request,
    input  logic               retrain,
    input  logic               recentre_enable,
    input  logic [15:0]        recentre_interval,
    input  logic [1:0]         peak_long,
    input  logic [1:0]         peak_short,

    input  logic [3:0]         echo,
    output logic [7:0]         sideband,
    output logic               long_mode,
    output logic [1:0]         peak,

    input  logic               clock_ok,
    output logic               clock_restart,
    output logic               forwarded_hold,

    input  logic [LANES-1:0]   lane_valid,
    input  logic [LANES-1:0]   lane_pass,
    input  logic [LANES-1:0]   lane_marker,
    output logic               fixed_phase,
    output logic               checker_clear,
    output logic               count_enable,
    output logic [2:0]         reference_index,
    output logic               reference_restart,

    output logic [LANES-1:0]   slip,
    output logic [LANES*2-1:0] word_delay,

    output logic               search_set_all,
    output logic [5:0]         search_set_value,
    output logic               search_start,
    output logic               search_step,
    input  logic               search_busy,
    input  logic [LANES-1:0]   search_found,
    output logic               search_use_chosen,
    output logic               search_probe_low,
    output logic               search_probe_high,
    output logic               search_recentre,
    output logic [LANES-1:0]   search_low_pass,
    output logic               search_hop,
    output logic               search_hop_retry,
    output logic [3:0]         retry_index,
    output logic               search_hop_settle,
    output logic               search_hop_undo,
    output logic [LANES-1:0]   search_hop_lanes,
    input  logic [LANES-1:0]   search_hopped,

    output logic [5:0]         trim_code,
    output logic [3:0]         state_code,
    output logic [3:0]         failed_cause,
    output logic [3:0]         failed_state,
    output logic               active,
    output logic               failed,
    output logic               payload_valid,
    output logic [LANES-1:0]   dead_lanes,
    output logic [LANES-1:0]   trim_flags,
    output logic [LANES-1:0]   hop_flags,
    output logic               repair_valid,
    output logic [3:0]         repair_lane,
    output logic               no_spare
);

    localparam int SPARE = LANES - 1;
    localparam int LAST_TAP = 40;

    function automatic int larger(input int a, input int b);
        return (a > b) ? a : b;
    endfunction

    // counters only as wide as their largest value
    localparam int TIMEOUT_MAX = larger(larger(larger(RESET_TIMEOUT, CLOCK_TIMEOUT), larger(COARSE_TIMEOUT, DESKEW_TIMEOUT)),
                                        larger(larger(FINE_TIMEOUT, ALIGN_TIMEOUT), larger(REPAIR_TIMEOUT, SLOT_TIMEOUT)));
    localparam int WAIT_MAX    = larger(larger(larger(SETTLE_CYCLES, WATCH_CYCLES), larger(GUARD_CYCLES, PAYLOAD_DELAY)),
                                        2 * TRIM_SETTLE_CYCLES);
    localparam int TIMER_BITS  = $clog2(TIMEOUT_MAX + 2);
    localparam int WAIT_BITS   = $clog2(WAIT_MAX + 1);

    typedef enum logic [3:0] {
        RESET        = 4'd0,
        CLOCK_DETECT = 4'd1,
        COARSE_TRIM  = 4'd2,
        DESKEW       = 4'd3,
        FINE_TRIM    = 4'd4,
        WORD_ALIGN   = 4'd5,
        REPAIR       = 4'd6,
        ACTIVE       = 4'd7,
        FAILED       = 4'd8
    } state_t;

    typedef enum logic [3:0] {
        CAUSE_NONE        = 4'd0,
        CAUSE_TIMEOUT     = 4'd1,
        CAUSE_NO_CLOCK    = 4'd2,
        CAUSE_NO_EYE      = 4'd3,
        CAUSE_TRIM        = 4'd4,
        CAUSE_ALIGN       = 4'd5,
        CAUSE_TWO_DEAD    = 4'd6,
        CAUSE_SPARE_DEAD  = 4'd7,
        CAUSE_CLOCK_LOST  = 4'd8
    } cause_t;

    typedef enum logic [3:0] {
        STEP_ENTER    = 4'd0,
        STEP_MEASURE  = 4'd1,
        STEP_COMBINE  = 4'd2,
        STEP_WAIT     = 4'd3,
        STEP_SEARCH   = 4'd4,
        STEP_WATCH    = 4'd5,
        STEP_LATEST   = 4'd6,
        STEP_ACQUIRE  = 4'd7,
        STEP_CONFIRM  = 4'd8,
        STEP_RUN      = 4'd9,
        STEP_PROBE    = 4'd10,
        STEP_HOP      = 4'd11,
        STEP_FINAL    = 4'd12,
        STEP_RETRY    = 4'd13,
        STEP_CHECK    = 4'd14,
        STEP_LADDER   = 4'd15
    } step_t;

    state_t      state;
    step_t       step;
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] limit;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [15:0] interval_count;

    logic        long_request;
    logic [1:0]  pattern;
    logic [3:0]  request;
    logic [3:0]  request_last;
    logic        echo_ok;
    logic [1:0]  echo_held;

    logic        measure_start;
    logic        measuring;
    logic        measure_dwell;
    logic        measure_done;
    logic [7:0]  measure_count;

    logic [2:0]  coarse_index;
    logic [5:0]  tap;
    logic [5:0]  coarse_tap;
    logic        going_down;
    logic [4:0]  lane_index;
    logic        fine;

    logic [LANES-1:0] trim_seen;
    logic [LANES-1:0] fail_below;
    logic [LANES-1:0] fail_above;
    logic [5:0]       trim_low  [LANES];
    logic [5:0]       trim_high [LANES];
    logic             combine_any;
    logic [5:0]       combine_low;
    logic [5:0]       combine_high;
    logic             include_lane;
    logic [LANES-1:0] working;
    logic             trim_taken;
    logic             marker_seen;
    logic             trim_turn_request;
    logic             trim_turn;
    logic [5:0]       taken_tap;
    logic [LANES-1:0] low_load;
    logic [LANES-1:0] low_keep;
    logic [LANES-1:0] high_load;
    logic [LANES-1:0] high_keep;

    logic [LANES-1:0] aligned;
    logic [2:0]       stamp [LANES];
    logic [4:0]       slips;
    logic [2:0]       candidate;
    logic [2:0]       latest;
    logic             candidate_valid;
    logic [7:0]       stamps_seen;
    logic             any_three;
    logic [LANES-1:0] reference_mask;
    logic [LANES-1:0] reference_lane;
    logic             reference_marker;
    logic [2:0]       reference_next;
    logic             probe_high_pending;
    logic [LANES-1:0] retry_lanes;

    logic [15:0]      dead_data;
    logic             data_dead_any;
    logic             data_dead_many;
    logic [3:0]       data_dead_index;

    assign working = ~dead_lanes;

    // sideband request and its echo
    assign sideband  = {long_mode, pattern, repair_valid, repair_lane};
    assign long_mode = long_request;

    // The equaliser takes the code of the mode held in long_request, so a new mode and its code are applied
    // together in the reset state. The fields reset with the mode, which keeps peak known from reset on.
    assign peak = long_request ? peak_long : peak_short;

    // The echo is judged only against a request that has not changed since
    // the last cycle, so a stale match is never taken for a new one.
    assign request = {long_mode, pattern, repair_valid};
    assign echo_ok = (request == request_last) && (&echo_held);

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            request_last <= '0;
            echo_held    <= '0;
        end else begin
            request_last <= request;
            if (request != request_last)
                echo_held <= '0;
            else
                echo_held <= {echo_held[0], (echo == request)};
        end
    end

    // One measurement: settle, clear the checkers, then count over the
    // dwell. It advances only while the echo matches, the codes are still
    // and every lane not found dead delivers words, so a sideband that
    // stops answering or a lane clock that stops leads to the state's
    // time-out.
    assign count_enable = measure_dwell;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            measuring     <= 1'b0;
            measure_dwell <= 1'b0;
            measure_done  <= 1'b0;
            measure_count <= '0;
            checker_clear <= 1'b0;
        end else begin
            measure_done  <= 1'b0;
            checker_clear <= 1'b0;
            if (measure_start) begin
                measuring     <= 1'b1;
                measure_dwell <= 1'b0;
                measure_count <= 8'(SETTLE_CYCLES);
            end else if (measuring && echo_ok && !search_busy && (&(lane_valid | dead_lanes))) begin
                if (measure_count != '0) begin
                    measure_count <= measure_count - 1'b1;
                end else if (!measure_dwell) begin
                    measure_dwell <= 1'b1;
                    measure_count <= 8'(DWELL_CYCLES - 1);
                    checker_clear <= 1'b1;
                end else begin
                    measuring     <= 1'b0;
                    measure_dwell <= 1'b0;
                    measure_done  <= 1'b1;
                end
            end
        end
    end

    // Reference word index, resynchronised on the marker of the lowest
    // working aligned lane. That lane is held in a register, a cycle behind
    // aligned and dead_lanes, which the settling wait before each use
    // covers, so the marker itself passes through one AND-OR only.
    always_comb begin
        reference_mask = '0;
        for (int n = LANES - 1; n >= 0; n--)
            if (working[n] && aligned[n])
                reference_mask = LANES'(1) << n;
    end

    always_ff @(posedge clk)
        reference_lane <= reference_mask;

    assign reference_marker = |(lane_marker & reference_lane);

    // The index counts words and restarts at 1 the cycle after the marker
    // is taken, in word alignment and in each recentring slot. The restart
    // is an output, so that the expected word can be registered.
    assign reference_restart = reference_marker && step == STEP_ACQUIRE && wait_count == '0 &&
                               (state == WORD_ALIGN || (state == ACTIVE && echo_ok));
    assign reference_next    = reference_restart ? 3'd1 : 3'(reference_index + 3'd1);

    // time-out of the state in word cycles
    always_comb begin
        case (state)
            RESET:        limit = TIMER_BITS'(RESET_TIMEOUT);
            CLOCK_DETECT: limit = TIMER_BITS'(CLOCK_TIMEOUT);
            COARSE_TRIM:  limit = TIMER_BITS'(COARSE_TIMEOUT);
            DESKEW:       limit = TIMER_BITS'(DESKEW_TIMEOUT);
            FINE_TRIM:    limit = TIMER_BITS'(FINE_TIMEOUT);
            WORD_ALIGN:   limit = TIMER_BITS'(ALIGN_TIMEOUT);
            REPAIR:       limit = TIMER_BITS'(REPAIR_TIMEOUT);
            default:      limit = TIMER_BITS'(SLOT_TIMEOUT);
        endcase
    end

    // lanes taken into the slice's trim
    assign include_lane = trim_seen[lane_index] &&
                          (!fine || (working[lane_index] && fail_below[lane_index] && fail_above[lane_index]));

    // The latest lane's marker cycle is one at which a lane aligned and no
    // lane aligned one to four cycles after it (modulo 8), so every aligned
    // lane trails it by at most three words.
    assign candidate_valid = stamps_seen[candidate] && !stamps_seen[3'(candidate + 3'd1)] &&
                             !stamps_seen[3'(candidate + 3'd2)] && !stamps_seen[3'(candidate + 3'd3)] &&
                             !stamps_seen[3'(candidate + 3'd4)];
    assign any_three       = stamps_seen[3'(latest - 3'd3)];

    // dead data lanes for the repair
    always_comb begin
        dead_data       = 16'(dead_lanes);
        data_dead_any   = |dead_data;
        data_dead_many  = |(dead_data & (dead_data - 1'b1));
        data_dead_index = '0;
        for (int n = 15; n >= 0; n--)
            if (dead_data[n])
                data_dead_index = 4'(n);
    end

    assign state_code = state;
    assign active     = (state == ACTIVE);
    assign failed     = (state == FAILED);

    // Per-lane trim and marker history, without reset, read only for lanes
    // marked in trim_seen or aligned. The taps are swept upward, and in the
    // fine trim then downward from below the coarse tap, so a lane's first
    // passing tap opens its range and each later pass moves the end that
    // the sweep is walking.
    assign trim_taken  = (state == COARSE_TRIM || state == FINE_TRIM) && step == STEP_MEASURE && measure_done;
    assign marker_seen = (state == WORD_ALIGN) && step == STEP_WATCH;

    // The ranges turn once a cycle through lane 0 while they are combined,
    // and a whole turn puts them back. Capture and turn act a cycle late
    // through registered one-hot controls, so each stored bit takes a
    // single AND-OR gate, and a cycle between the last measurement and the
    // combination lets the last capture land.
    assign trim_turn_request = (state == COARSE_TRIM || state == FINE_TRIM) &&
                               (step == STEP_ACQUIRE || (step == STEP_COMBINE && lane_index != 5'(LANES - 1)));

    always_ff @(posedge clk) begin
        trim_turn <= trim_turn_request;
        taken_tap <= tap;
        for (int n = 0; n < LANES; n++) begin
            low_load[n]  <= trim_taken && lane_pass[n] && (!trim_seen[n] || going_down);
            low_keep[n]  <= !(trim_taken && lane_pass[n] && (!trim_seen[n] || going_down)) && !trim_turn_request;
            high_load[n] <= trim_taken && lane_pass[n] && (!trim_seen[n] || !going_down);
            high_keep[n] <= !(trim_taken && lane_pass[n] && (!trim_seen[n] || !going_down)) && !trim_turn_request;
        end
        for (int n = 0; n < LANES; n++) begin
            trim_low[n]  <= ({6{trim_turn}} & trim_low[(n + 1) % LANES]) | ({6{low_load[n]}} & taken_tap) |
                            ({6{low_keep[n]}} & trim_low[n]);
            trim_high[n] <= ({6{trim_turn}} & trim_high[(n + 1) % LANES]) | ({6{high_load[n]}} & taken_tap) |
                            ({6{high_keep[n]}} & trim_high[n]);
            if (marker_seen && working[n] && !aligned[n] && lane_marker[n])
                stamp[n] <= reference_index;
        end
    end

    task automatic fail(input cause_t cause);
        failed_cause   <= cause;
        failed_state   <= state;
        state          <= FAILED;
        step           <= STEP_ENTER;
        payload_valid  <= 1'b0;
        measure_start  <= 1'b0;
    endtask

    task automatic enter(input state_t next);
        state <= next;
        step  <= STEP_ENTER;
        timer <= '0;
    endtask

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state              <= RESET;
            step               <= STEP_ENTER;
            timer              <= '0;
            wait_count         <= '0;
            interval_count     <= '0;
            long_request       <= 1'b0;
            pattern            <= 2'd1;
            repair_valid       <= 1'b0;
            repair_lane        <= '0;
            no_spare           <= 1'b0;
            forwarded_hold     <= 1'b1;
            clock_restart      <= 1'b0;
            fixed_phase        <= 1'b0;
            reference_index    <= '0;
            slip               <= '0;
            word_delay         <= '0;
            measure_start      <= 1'b0;
            search_set_all     <= 1'b0;
            search_set_value   <= '0;
            search_start       <= 1'b0;
            search_step        <= 1'b0;
            search_use_chosen  <= 1'b0;
            search_probe_low   <= 1'b0;
            search_probe_high  <= 1'b0;
            search_recentre    <= 1'b0;
            search_low_pass    <= '0;
            search_hop         <= 1'b0;
            search_hop_retry   <= 1'b0;
            retry_index        <= '0;
            search_hop_settle  <= 1'b0;
            search_hop_undo    <= 1'b0;
            search_hop_lanes   <= '0;
            retry_lanes        <= '0;
            coarse_index       <= '0;
            tap                <= '0;
            coarse_tap         <= '0;
            going_down         <= 1'b0;
            trim_code          <= 6'd20;
            lane_index         <= '0;
            fine               <= 1'b0;
            trim_seen          <= '0;
            fail_below         <= '0;
            fail_above         <= '0;
            combine_any        <= 1'b0;
            combine_low        <= '0;
            combine_high       <= '0;
            aligned            <= '0;
            stamps_seen        <= '0;
            slips              <= '0;
            candidate          <= '0;
            latest             <= '0;
            probe_high_pending <= 1'b0;
            failed_cause       <= CAUSE_NONE;
            failed_state       <= RESET;
            payload_valid      <= 1'b0;
            dead_lanes         <= '0;
            trim_flags         <= '0;
            hop_flags          <= '0;
        end else begin
            measure_start     <= 1'b0;
            clock_restart     <= 1'b0;
            slip              <= '0;
            search_set_all    <= 1'b0;
            search_start      <= 1'b0;
            search_step       <= 1'b0;
            search_use_chosen <= 1'b0;
            search_probe_low  <= 1'b0;
            search_probe_high <= 1'b0;
            search_recentre   <= 1'b0;
            search_hop        <= 1'b0;
            search_hop_retry  <= 1'b0;
            search_hop_settle <= 1'b0;
            search_hop_undo   <= 1'b0;
            reference_index   <= reference_next;
            if (state != FAILED)
                timer <= timer + 1'b1;

            case (state)

                // mode on both dies, forwarded domain held
                RESET: begin
                    forwarded_hold <= 1'b1;
                    fixed_phase    <= 1'b0;
                    payload_valid  <= 1'b0;
                    pattern        <= 2'd1;
                    repair_valid   <= 1'b0;
                    repair_lane    <= '0;
                    long_request   <= long_mode_request;
                    if (step == STEP_ENTER) begin
                        dead_lanes  <= '0;
                        trim_flags  <= '0;
                        hop_flags   <= '0;
                        no_spare    <= 1'b0;
                        aligned     <= '0;
                        stamps_seen <= '0;
                        word_delay  <= '0;
                        step        <= STEP_WAIT;
                    end else if (echo_ok && long_request == long_mode_request) begin
                        clock_restart <= 1'b1;
                        wait_count    <= WAIT_BITS'(GUARD_CYCLES);
                        enter(CLOCK_DETECT);
                    end else if (timer >= limit) begin
                        fail(CAUSE_TIMEOUT);
                    end
                end

                // clock seen again, then the held reset is let go
                CLOCK_DETECT: begin
                    if (step == STEP_ENTER) begin
                        if (wait_count != '0)
                            wait_count <= wait_count - 1'b1;
                        else
                            step <= STEP_WAIT;
                        if (wait_count == WAIT_BITS'(1))
                            clock_restart <= 1'b1;
                    end else if (step == STEP_WAIT) begin
                        if (clock_ok) begin
                            forwarded_hold <= 1'b0;
                            wait_count     <= WAIT_BITS'(GUARD_CYCLES);
                            step           <= STEP_RUN;
                        end
                    end else begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            coarse_index     <= '0;
                            tap              <= '0;
                            going_down       <= 1'b0;
                            trim_seen        <= '0;
                            fine             <= 1'b0;
                            search_set_all   <= 1'b1;
                            search_set_value <= 6'(COARSE_FIRST);
                            enter(COARSE_TRIM);
                        end
                    end
                    if (state == CLOCK_DETECT && timer >= limit)
                        fail(CAUSE_NO_CLOCK);
                end

                // The ladder settles slowly after a trim change, so the coarse
                // trim holds each tap over all its codes, and the fine trim
                // walks out from the coarse tap until every lane fails.
                COARSE_TRIM, FINE_TRIM: begin
                    if (step == STEP_ENTER) begin
                        if (tap != trim_code) begin
                            trim_code  <= tap;
                            wait_count <= WAIT_BITS'((tap > trim_code + 6'd8 || trim_code > tap + 6'd8) ?
                                              2 * TRIM_SETTLE_CYCLES : TRIM_SETTLE_CYCLES);
                            step       <= STEP_LADDER;
                        end else begin
                            measure_start <= 1'b1;
                            step          <= STEP_MEASURE;
                        end
                    end else if (step == STEP_LADDER) begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            measure_start <= 1'b1;
                            step          <= STEP_MEASURE;
                        end
                    end else if (step == STEP_MEASURE) begin
                        if (measure_done) begin
                            for (int n = 0; n < LANES; n++) begin
                                if (lane_pass[n])
                                    trim_seen[n] <= 1'b1;
                                // the last tap of each direction holds the edge
                                if (going_down)
                                    fail_below[n] <= !lane_pass[n];
                                else
                                    fail_above[n] <= !lane_pass[n];
                            end
                            if (state == COARSE_TRIM && coarse_index != 3'(COARSE_CODES - 1)) begin
                                coarse_index     <= coarse_index + 1'b1;
                                search_set_all   <= 1'b1;
                                // the next of the codes spread over the line
                                search_set_value <= 6'(COARSE_FIRST + COARSE_SPACING * (coarse_index + 1));
                                measure_start    <= 1'b1;
                            end else if (state == COARSE_TRIM && tap < 6'(LAST_TAP - COARSE_TAP_STEP + 1)) begin
                                tap              <= tap + 6'(COARSE_TAP_STEP);
                                coarse_index     <= '0;
                                search_set_all   <= 1'b1;
                                search_set_value <= 6'(COARSE_FIRST);
                                step             <= STEP_ENTER;
                            end else if (state == FINE_TRIM && !going_down && tap != 6'(LAST_TAP) &&
                                         !(&(~lane_pass | dead_lanes))) begin
                                tap  <= tap + 1'b1;
                                step <= STEP_ENTER;
                            end else if (state == FINE_TRIM && !going_down && coarse_tap != '0) begin
                                going_down <= 1'b1;
                                tap        <= coarse_tap - 1'b1;
                                step       <= STEP_ENTER;
                            end else if (state == FINE_TRIM && going_down && tap != '0 &&
                                         !(&(~lane_pass | dead_lanes))) begin
                                tap  <= tap - 1'b1;
                                step <= STEP_ENTER;
                            end else begin
                                lane_index   <= '0;
                                combine_any  <= 1'b0;
                                combine_low  <= '0;
                                combine_high <= 6'(LAST_TAP);
                                step         <= STEP_ACQUIRE;
                            end
                        end
                    end else if (step == STEP_ACQUIRE) begin
                        step <= STEP_COMBINE;
                    end else if (step == STEP_COMBINE) begin
                        // the middle of the taps at which every included lane passes
                        if (include_lane) begin
                            combine_any <= 1'b1;
                            if (trim_low[0] > combine_low)
                                combine_low <= trim_low[0];
                            if (trim_high[0] < combine_high)
                                combine_high <= trim_high[0];
                        end
                        if (fine && working[lane_index]) begin
                            if (!trim_seen[lane_index])
                                dead_lanes[lane_index] <= 1'b1;
                            else if (!(fail_below[lane_index] && fail_above[lane_index]))
                                trim_flags[lane_index] <= 1'b1;
                        end
                        if (lane_index == 5'(LANES - 1))
                            step <= STEP_WAIT;
                        else
                            lane_index <= lane_index + 1'b1;
                    end else begin
                        if (!combine_any && fine) begin
                            fail(CAUSE_TRIM);
                        end else if (!combine_any) begin
                            fail(CAUSE_NO_EYE);
                        end else if (fine) begin
                            if (combine_low > combine_high) begin
                                fail(CAUSE_TRIM);
                            end else begin
                                trim_code   <= 6'((7'(combine_low) + 7'(combine_high) + 7'd1) >> 1);
                                pattern     <= 2'd2;
                                slips       <= '0;
                                aligned     <= '0;
                                stamps_seen <= '0;
                                enter(WORD_ALIGN);
                            end
                        end else begin
                            // crossed ranges still give the point between them
                            trim_code    <= 6'((7'(combine_low) + 7'(combine_high)) >> 1);
                            coarse_tap   <= 6'((7'(combine_low) + 7'(combine_high)) >> 1);
                            tap          <= '0;
                            search_start <= 1'b1;
                            enter(DESKEW);
                        end
                    end
                    if ((state == COARSE_TRIM || state == FINE_TRIM) && timer >= limit)
                        fail(CAUSE_TIMEOUT);
                end

                // every lane's code swept together
                DESKEW: begin
                    if (step == STEP_ENTER) begin
                        measure_start <= 1'b1;
                        step          <= STEP_MEASURE;
                    end else if (step == STEP_MEASURE) begin
                        if (measure_done) begin
                            search_step <= 1'b1;
                            if (tap == 6'd63) begin
                                step <= STEP_SEARCH;
                            end else begin
                                tap  <= tap + 1'b1;
                                step <= STEP_WAIT;
                            end
                        end
                    end else if (step == STEP_WAIT) begin
                        step <= STEP_ENTER;
                    end else if (step == STEP_SEARCH) begin
                        // the search makes its choice lane by lane after the last code
                        if (!search_busy && !search_step)
                            step <= STEP_CONFIRM;
                    end else begin
                        dead_lanes <= ~search_found;
                        if (search_found == '0) begin
                            fail(CAUSE_NO_EYE);
                        end else begin
                            search_use_chosen <= 1'b1;
                            tap               <= coarse_tap;
                            going_down        <= 1'b0;
                            trim_seen         <= '0;
                            fail_below        <= '0;
                            fail_above        <= '0;
                            fine              <= 1'b1;
                            enter(FINE_TRIM);
                        end
                    end
                    if (state == DESKEW && timer >= limit)
                        fail(CAUSE_TIMEOUT);
                end

                // slip to the marker, then whole words to the latest lane
                WORD_ALIGN: begin
                    fixed_phase <= 1'b0;
                    if (step == STEP_ENTER) begin
                        if (echo_ok) begin
                            wait_count <= WAIT_BITS'(SETTLE_CYCLES);
                            step       <= STEP_SEARCH;
                        end
                    end else if (step == STEP_SEARCH) begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            wait_count <= WAIT_BITS'(WATCH_CYCLES);
                            step       <= STEP_WATCH;
                        end
                    end else if (step == STEP_WATCH) begin
                        for (int n = 0; n < LANES; n++)
                            if (working[n] && !aligned[n] && lane_marker[n])
                                aligned[n] <= 1'b1;
                        if (|(working & ~aligned & lane_marker))
                            stamps_seen[reference_index] <= 1'b1;
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else if ((aligned | dead_lanes) == '1 || slips == 5'd16) begin
                            candidate <= '0;
                            step      <= STEP_LATEST;
                        end else begin
                            slip       <= working & ~aligned;
                            slips      <= slips + 1'b1;
                            wait_count <= WAIT_BITS'(SETTLE_CYCLES);
                            step       <= STEP_SEARCH;
                        end
                    end else if (step == STEP_LATEST) begin
                        if (aligned == '0) begin
                            fail(CAUSE_ALIGN);
                        end else if (candidate_valid) begin
                            latest <= candidate;
                            step   <= STEP_COMBINE;
                        end else if (candidate == 3'd7) begin
                            fail(CAUSE_ALIGN);
                        end else begin
                            candidate <= candidate + 1'b1;
                        end
                    end else if (step == STEP_COMBINE) begin
                        // A common extra word, when the skew leaves room, keeps
                        // every lane clear of the bottom of its delay for a hop.
                        for (int n = 0; n < LANES; n++)
                            word_delay[2*n +: 2] <= aligned[n] ?
                                                    2'(3'(latest - stamp[n]) + (any_three ? 3'd0 : 3'd1)) : 2'd0;
                        dead_lanes <= dead_lanes | ~aligned;
                        wait_count <= WAIT_BITS'(SETTLE_CYCLES);
                        step       <= STEP_ACQUIRE;
                    end else if (step == STEP_ACQUIRE) begin
                        if (wait_count != '0)
                            wait_count <= wait_count - 1'b1;
                        else if (reference_marker) begin
                            fixed_phase     <= 1'b1;
                            measure_start   <= 1'b1;
                            step            <= STEP_CONFIRM;
                        end
                    end else begin
                        fixed_phase <= 1'b1;
                        if (measure_done) begin
                            dead_lanes <= dead_lanes | ~lane_pass;
                            enter(REPAIR);
                        end
                    end
                    if (state == WORD_ALIGN && timer >= limit)
                        fail(CAUSE_TIMEOUT);
                end

                // one dead data lane onto the spare
                REPAIR: begin
                    if (step == STEP_ENTER) begin
                        if (data_dead_many) begin
                            fail(CAUSE_TWO_DEAD);
                        end else if (data_dead_any && dead_lanes[SPARE]) begin
                            fail(CAUSE_SPARE_DEAD);
                        end else begin
                            no_spare     <= dead_lanes[SPARE];
                            repair_valid <= data_dead_any;
                            repair_lane  <= data_dead_any ? data_dead_index : 4'd0;
                            step         <= STEP_WAIT;
                        end
                    end else if (echo_ok) begin
                        pattern <= 2'd0;
                        enter(ACTIVE);
                    end
                    if (state == REPAIR && timer >= limit)
                        fail(CAUSE_TIMEOUT);
                end

                // payload, with a recentring slot at each interval
                ACTIVE: begin
                    case (step)
                        STEP_ENTER: begin
                            if (echo_ok) begin
                                wait_count <= WAIT_BITS'(PAYLOAD_DELAY);
                                step       <= STEP_WAIT;
                            end
                        end
                        STEP_WAIT: begin
                            timer <= '0;
                            if (wait_count != '0) begin
                                wait_count <= wait_count - 1'b1;
                            end else begin
                                payload_valid  <= 1'b1;
                                interval_count <= '0;
                                step           <= STEP_RUN;
                            end
                        end
                        STEP_RUN: begin
                            timer <= '0;
                            if (recentre_enable)
                                interval_count <= interval_count + 1'b1;
                            if (recentre_enable && interval_count >= recentre_interval) begin
                                payload_valid <= 1'b0;
                                pattern       <= 2'd2;
                                fixed_phase   <= 1'b1;
                                wait_count    <= WAIT_BITS'(SETTLE_CYCLES);
                                step          <= STEP_ACQUIRE;
                            end
                        end
                        STEP_ACQUIRE: begin
                            if (!echo_ok)
                                wait_count <= WAIT_BITS'(SETTLE_CYCLES);
                            else if (wait_count != '0)
                                wait_count <= wait_count - 1'b1;
                            else if (reference_marker) begin
                                search_probe_low   <= 1'b1;
                                measure_start      <= 1'b1;
                                probe_high_pending <= 1'b1;
                                step               <= STEP_PROBE;
                            end
                        end
                        STEP_PROBE: begin
                            if (measure_done) begin
                                if (probe_high_pending) begin
                                    search_low_pass    <= lane_pass;
                                    search_probe_high  <= 1'b1;
                                    measure_start      <= 1'b1;
                                    probe_high_pending <= 1'b0;
                                end else begin
                                    search_recentre <= 1'b1;
                                    step            <= STEP_HOP;
                                end
                            end
                        end
                        STEP_HOP: begin
                            if (!search_busy && !search_recentre) begin
                                search_hop    <= 1'b1;
                                measure_start <= 1'b1;
                                step          <= STEP_CONFIRM;
                            end
                        end
                        // A landing that fails is searched around, reach by
                        // reach, before the hop is undone.
                        STEP_CONFIRM: begin
                            if (measure_done) begin
                                search_hop_lanes  <= search_hopped & lane_pass & working;
                                search_hop_settle <= 1'b1;
                                retry_lanes       <= search_hopped & ~lane_pass & working;
                                retry_index       <= '0;
                                step              <= STEP_RETRY;
                            end
                        end
                        STEP_RETRY: begin
                            if (!search_busy && !search_hop_settle && !search_hop_retry) begin
                                if (retry_lanes == '0) begin
                                    measure_start <= 1'b1;
                                    step          <= STEP_FINAL;
                                end else if (retry_index == 4'(RETRIES)) begin
                                    search_hop_lanes <= retry_lanes;
                                    search_hop_undo  <= 1'b1;
                                    hop_flags        <= hop_flags | retry_lanes;
                                    retry_lanes      <= '0;
                                end else begin
                                    search_hop_lanes <= retry_lanes;
                                    search_hop_retry <= 1'b1;
                                    measure_start    <= 1'b1;
                                    step             <= STEP_CHECK;
                                end
                            end
                        end
                        STEP_CHECK: begin
                            if (measure_done) begin
                                search_hop_lanes  <= retry_lanes & lane_pass;
                                search_hop_settle <= 1'b1;
                                retry_lanes       <= retry_lanes & ~lane_pass;
                                retry_index       <= retry_index + 1'b1;
                                step              <= STEP_RETRY;
                            end
                        end
                        default: begin
                            if (measure_done) begin
                                pattern <= 2'd0;
                                step    <= STEP_ENTER;
                            end
                        end
                    endcase
                    if (state == ACTIVE && timer >= limit)
                        fail(CAUSE_TIMEOUT);
                end

                default: begin
                    payload_valid <= 1'b0;
                end

            endcase

            // the forwarded clock lost after detection
            if (state != RESET && state != CLOCK_DETECT && state != FAILED && !forwarded_hold && !clock_ok)
                fail(CAUSE_CLOCK_LOST);

            if (retrain) begin
                failed_cause  <= CAUSE_NONE;
                failed_state  <= RESET;
                payload_valid <= 1'b0;
                enter(RESET);
            end
        end
    end

endmodule
