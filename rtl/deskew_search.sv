`timescale 1ps / 1ps

module deskew_search #(
    parameter int LANES     = 17,
    parameter int WALK_STEP = 8
) (
    input  logic               clk,
    input  logic               reset,

    input  logic               set_all,
    input  logic [5:0]         set_value,
    input  logic               sweep_start,
    input  logic               sweep_step,
    input  logic [LANES-1:0]   lane_pass,
    input  logic [LANES-1:0]   lane_phase,
    output logic               busy,
    output logic [LANES-1:0]   lane_found,

    input  logic               use_chosen,
    input  logic               probe_low,
    input  logic               probe_high,
    input  logic               recentre,
    input  logic [LANES-1:0]   low_pass,
    input  logic [LANES-1:0]   high_pass,
    input  logic               hop,
    input  logic [LANES-1:0]   hop_enable,
    input  logic [LANES*6-1:0] bit_delay,
    input  logic               hop_retry,
    input  logic [3:0]         retry_index,
    input  logic               hop_settle,
    input  logic               hop_undo,
    input  logic [LANES-1:0]   hop_lanes,
    output logic [LANES-1:0]   slip_two,
    output logic [LANES-1:0]   advance_two,
    output logic [LANES-1:0]   hopped,

    output logic [LANES*6-1:0] code
);

    localparam int         INDEX_BITS = $clog2(LANES);
    localparam logic [6:0] MIDDLE     = 7'd63;
    // the slice's codes a UI pass through two registers after the gather
    localparam int         ESTIMATE_CYCLES = 2;
    localparam int         BLOCK_BITS      = $clog2(WALK_STEP);

    // a walk's step ends on a boundary of WALK_STEP codes
    if (WALK_STEP != (1 << BLOCK_BITS)) begin : walk_step_check
        $error("WALK_STEP must be a power of two");
    end

    typedef enum logic [4:0] {
        COMMAND_NONE,
        COMMAND_START,
        COMMAND_STEP,
        COMMAND_GATHER,
        COMMAND_ESTIMATE,
        COMMAND_UNIT,
        COMMAND_CANDIDATE,
        COMMAND_CHOICE,
        COMMAND_CHOSEN,
        COMMAND_PROBE_LOW,
        COMMAND_PROBE_HIGH,
        COMMAND_RECENTRE,
        COMMAND_LANDING,
        COMMAND_HOP,
        COMMAND_RETRY,
        COMMAND_SETTLE,
        COMMAND_UNDO
    } command_t;

    // a lane's record of the sweep, middles and crossings in half codes
    typedef struct packed {
        logic       last_phase;
        logic [5:0] first_toggle;
        logic       in_run;
        logic [5:0] run_start;
        logic       has_centre;
        logic [6:0] centre;
        logic [5:0] width;
        logic       has_low;
        logic [5:0] low_end;
        logic [1:0] crossings;
        logic [6:0] crossing;
    } sweep_t;

    // the same bits once the lane's code is chosen
    typedef struct packed {
        logic [$bits(sweep_t)-33:0] unused;
        logic [5:0]                 chosen;
        logic [3:0]                 reach;
        logic [5:0]                 origin;
        logic [5:0]                 trial;
        logic [5:0]                 landing;
        logic                       up_ready;
        logic                       down_ready;
        logic                       hopped_up;
        logic                       hopped_down;
    } choice_t;

    typedef struct packed {
        logic [1:0]                toggles;
        logic                      unit_known;
        logic [5:0]                unit_codes;
        logic [6:0]                period_codes;
        logic [$bits(sweep_t)-1:0] record;
    } lane_state_t;

    function automatic logic [5:0] larger(input logic [5:0] a, input logic [5:0] b);
        return (a > b) ? a : b;
    endfunction

    // Every lane's state circulates through one ring, so a single datapath
    // serves all lanes, a lane a cycle. The lane at the head (ring[0]) has
    // its sums formed and registered. A cycle later, in the ring's last
    // place, they are compared and the lane's new state is registered, and
    // a cycle after that it is written back. No cycle holds more than one
    // addition, so a command takes one turn of the ring, a hop two, and the
    // choice after the sweep four turns and two cycles.
    lane_state_t           ring [LANES];
    logic [INDEX_BITS-1:0] head;
    command_t              command;
    command_t              chain;
    logic [INDEX_BITS:0]   remaining;
    logic                  accept;
    command_t              incoming;
    logic [5:0]            sweep_next;
    logic [5:0]            measured_code;
    logic [LANES-1:0]      held_pass;
    logic [LANES-1:0]      held_mark;
    logic [3:0]            held_multiple;
    logic                  held_below;
    logic [LANES-1:0]      held_room;
    logic [LANES-1:0]      held_spare;
    logic [LANES*6-1:0]    target;
    logic                  target_known;
    logic [1:0]            walk_timer;
    logic                  walking;
    logic                  holding;

    // slice-wide figures from the gather, and the codes a UI made of them
    logic                  shared_known;
    logic [5:0]            shared_unit;
    logic [5:0]            shared_lower;
    logic [5:0]            shared_width;
    logic [5:0]            shared_gap;
    logic [6:0]            eye_and_gap;
    logic                  pair_known;
    logic [5:0]            quarter_unit;
    logic [5:0]            slice_unit;

    // first place: the lane at the head
    lane_state_t           early;
    sweep_t                early_sweep;
    choice_t               early_choice;
    logic                  early_pass;
    logic                  early_mark;
    logic                  early_room;
    logic                  early_spare;
    logic                  toggle;
    logic [5:0]            toggle_span;
    logic [6:0]            closed_middle;
    logic [5:0]            run_width;
    logic [7:0]            crossing_sum;
    logic [7:0]            centre_sum;
    logic                  cut;
    logic [5:0]            toggle_lower;
    logic [5:0]            cut_lower;
    logic [5:0]            cut_gap;
    logic [5:0]            lane_unit;
    logic                  upper;
    logic [6:0]            three_units;
    logic                  far;
    logic [6:0]            turned;
    logic [6:0]            centre_distance;
    logic                  narrow;
    logic                  near_crossing;
    logic [8:0]            offset;
    logic [8:0]            total;
    logic [5:0]            centre_code;
    logic [5:0]            crossing_code;
    logic [5:0]            low_code;
    logic                  at_low;
    logic [6:0]            reach_above;
    logic [6:0]            reach_below;
    logic [3:0]            step_size;
    logic [7:0]            trial_offset;
    logic [5:0]            trial_span;
    logic [5:0]            early_code;
    logic                  early_write;

    // second place: the same lane a cycle later, with the first's results
    lane_state_t           late;
    sweep_t                late_sweep;
    choice_t               late_choice;
    lane_state_t           updated;
    sweep_t                updated_sweep;
    choice_t               updated_choice;
    logic                  late_active;
    command_t              late_command;
    logic [INDEX_BITS-1:0] late_lane;
    logic                  late_pass;
    logic                  late_mark;
    logic                  late_toggle;
    logic [5:0]            late_toggle_span;
    logic [6:0]            late_middle;
    logic [5:0]            late_run_width;
    logic [7:0]            late_crossing_sum;
    logic [7:0]            late_centre_sum;
    logic                  late_cut;
    logic [5:0]            late_toggle_lower;
    logic [5:0]            late_cut_lower;
    logic [5:0]            late_gap;
    logic [5:0]            late_unit;
    logic                  late_upper;
    logic [6:0]            late_turned;
    logic [6:0]            late_distance;
    logic                  late_narrow;
    logic                  late_near_crossing;
    logic [8:0]            late_offset_sum;
    logic [8:0]            late_total;
    logic [5:0]            late_centre_code;
    logic [5:0]            late_crossing_code;
    logic [5:0]            late_low_code;
    logic [5:0]            late_span;
    logic [5:0]            late_code;
    logic [5:0]            late_down_code;
    logic                  late_at_low;
    logic [6:0]            late_reach_above;
    logic [6:0]            late_reach_below;
    logic [7:0]            late_offset;
    logic                  late_write;
    logic                  writes_target;
    logic                  late_delay_room;
    logic                  late_delay_spare;
    logic                  nearer_crossing;
    logic                  nearer_centre;
    logic                  nearer_middle;
    logic [5:0]            crossing_half;
    logic [6:0]            candidate;
    logic                  up_fits;
    logic                  up_short;
    logic                  down_fits;
    logic                  down_short;
    logic [5:0]            up_code;
    logic [5:0]            down_code;
    logic                  up_ready;
    logic                  down_ready;
    logic                  hop_up;
    logic                  hop_down;
    logic [9:0]            trial_code;
    logic [5:0]            lane_code;
    logic                  late_slip;
    logic                  late_advance;
    logic                  late_found;

    // third place: the lane's new state and target
    lane_state_t           settled;
    logic                  settled_active;
    logic                  write_pending;
    logic [LANES-1:0]      write_select;
    logic [5:0]            write_code;
    logic                  written;

    // every lane's code and target at once
    logic                  broadcast;
    logic [5:0]            broadcast_code;


    // the next code of a sweep, and forced codes for the coarse trim
    assign broadcast      = set_all ||
                            (accept && (incoming == COMMAND_START || (incoming == COMMAND_STEP && sweep_next != '0)));
    assign broadcast_code = set_all ? set_value : (incoming == COMMAND_START) ? 6'd0 : sweep_next;

    always_comb begin
        if (sweep_start)
            incoming = COMMAND_START;
        else if (sweep_step)
            incoming = COMMAND_STEP;
        else if (use_chosen)
            incoming = COMMAND_CHOSEN;
        else if (probe_low)
            incoming = COMMAND_PROBE_LOW;
        else if (probe_high)
            incoming = COMMAND_PROBE_HIGH;
        else if (recentre)
            incoming = COMMAND_RECENTRE;
        else if (hop)
            incoming = COMMAND_LANDING;
        else if (hop_retry)
            incoming = COMMAND_RETRY;
        else if (hop_settle)
            incoming = COMMAND_SETTLE;
        else if (hop_undo)
            incoming = COMMAND_UNDO;
        else
            incoming = COMMAND_NONE;
    end

    // A step moves every code at once and leaves the ring to record the
    // last one, so only the final step, the choice and the lane-by-lane
    // commands hold the measurements back. busy is made of registers: a
    // command holds it from its acceptance to its last lane's second place,
    // and a target from its writing until the walk has reached it. accept,
    // no command running or following, is a register too.
    assign busy = holding || write_pending || written || walking;

    assign early       = ring[0];
    assign late        = ring[LANES-1];
    assign early_pass  = held_pass[head];
    assign early_mark  = held_mark[head];
    assign early_room  = held_room[head];
    assign early_spare = held_spare[head];

    always_comb begin
        early_sweep  = sweep_t'(early.record);
        early_choice = choice_t'(early.record);
        late_sweep   = sweep_t'(late.record);
        late_choice  = choice_t'(late.record);
    end

    // sweep step
    // Runs and crossings close in rising order, so the middle x that a code
    // m closes lies nearer code 31.5 than the kept middle k exactly when
    // x + k < 126, that is when run_start + k < 127 - m.
    assign toggle        = measured_code != '0 && early_mark != early_sweep.last_phase;
    assign toggle_span   = measured_code - early_sweep.first_toggle;
    assign closed_middle = 7'(early_sweep.run_start) + 7'(measured_code) - 7'd1;
    assign run_width     = measured_code - 6'd1 - early_sweep.run_start;
    assign crossing_sum  = 8'(early_sweep.run_start) + 8'(early_sweep.crossing);
    assign centre_sum    = 8'(early_sweep.run_start) + 8'(early_sweep.centre);

    // gather
    // A lane whose only runs are cut at both ends, and a lane with a single
    // phase toggle, bound the codes a UI from below.
    assign cut     = early_sweep.has_low && early_sweep.in_run && !early_sweep.has_centre;
    assign cut_gap = early_sweep.run_start - early_sweep.low_end - 6'd1;

    assign toggle_lower = (early.toggles != 2'd1)     ? 6'd32 :
                          early_sweep.first_toggle[5] ? early_sweep.first_toggle : ~early_sweep.first_toggle;
    assign cut_lower    = cut ? larger(early_sweep.run_start, ~early_sweep.low_end) : 6'd32;

    // Codes a UI: the lane's own from two phase toggles or two crossings,
    // else the slice's. Failing that, a whole eye bounded on both sides on
    // one lane and the narrowest crossing between two runs on another add up
    // to a UI, because the lanes are alike; else a quarter of the way from
    // the slice's bound to a line of exactly one UI. Each of the two runs is
    // read to a code, so on a line of exactly one UI their sum can come to
    // 64; it is taken as the 63 of that line.
    always_ff @(posedge clk) begin
        eye_and_gap  <= 7'(shared_width) + 7'(shared_gap) + 7'd1;
        pair_known   <= shared_width != '0 && shared_gap != 6'd63;
        quarter_unit <= shared_lower + ((6'd63 - shared_lower) >> 2);
        if (shared_known)
            slice_unit <= shared_unit;
        else if (pair_known && eye_and_gap <= 7'd64)
            slice_unit <= larger(eye_and_gap[6] ? 6'd63 : 6'(eye_and_gap), shared_lower);
        else
            slice_unit <= quarter_unit;
    end

    // the lane's own codes a UI, else the slice's
    assign lane_unit = early.unit_known ? early.unit_codes : slice_unit;

    // candidate
    // Eye centres lie N/2 and 3N/2 codes either side of the crossing (N and
    // 3N in half codes). They rise with the multiple, so the one nearest the
    // middle lies on the middle's side of the crossing, 3N/2 away only when
    // the middle is more than N codes off. That one always lies inside the
    // line.
    assign upper           = early_sweep.crossing >= MIDDLE;
    assign three_units     = 7'(early.unit_codes) + 7'({early.unit_codes, 1'b0});
    assign far             = upper ? 9'(early_sweep.crossing) > 9'(MIDDLE) + 9'({early.unit_codes, 1'b0}) :
                                     9'(early_sweep.crossing) + 9'({early.unit_codes, 1'b0}) < 9'(MIDDLE);
    assign centre_distance = far ? three_units : 7'(early.unit_codes);

    // Below the crossing by inversion: 127 - ((127 - c) + d) = c - d.
    assign turned          = early_sweep.crossing ^ {7{upper}};

    // choice
    assign narrow        = 7'(early_sweep.width) + 7'd1 < 7'(early.unit_codes);
    assign near_crossing = 9'(early_sweep.centre) <= 9'(early_sweep.crossing) + 9'(early.unit_codes >> 1) &&
                           9'(early_sweep.crossing) <= 9'(early_sweep.centre) + 9'(early.unit_codes >> 1);
    assign offset        = 9'(early_sweep.centre) - 9'(early_sweep.crossing);
    assign total         = 9'(early_sweep.centre) + 9'(early_sweep.crossing) - 9'd126;
    assign centre_code   = 6'((8'(early_sweep.centre) + 8'd1) >> 1);
    assign crossing_code = 6'((8'(early_sweep.crossing) + 8'd1) >> 1);
    assign low_code      = 6'((7'(early_sweep.low_end) + 7'd1) >> 1);

    // landing of a hop
    assign at_low      = early_choice.chosen <= 6'(early_choice.reach);
    assign reach_above = 7'(early_choice.chosen) + 7'(early_choice.reach);
    assign reach_below = 7'(early_choice.chosen) - 7'(early_choice.reach) - 7'd1;

    // landing search: reach, then twice, three times... either side
    assign step_size    = (early_choice.reach == '0) ? 4'd1 : early_choice.reach;
    assign trial_offset = 8'(held_multiple) * 8'(step_size);
    assign trial_span   = (early_choice.trial > early_choice.origin) ? early_choice.trial - early_choice.origin :
                                                                       early_choice.origin - early_choice.trial;

    // the code that the command gives the lane
    always_comb begin
        early_code  = early_choice.chosen;
        early_write = 1'b0;
        case (command)
            COMMAND_CHOSEN, COMMAND_HOP: begin
                early_write = 1'b1;
            end

            // probes a quarter of the eye either side of the chosen code
            COMMAND_PROBE_LOW: begin
                early_write = 1'b1;
                early_code  = (early_choice.chosen > 6'(early_choice.reach)) ?
                              early_choice.chosen - 6'(early_choice.reach) : 6'd0;
            end

            COMMAND_PROBE_HIGH: begin
                early_write = 1'b1;
                early_code  = (7'(early_choice.chosen) + 7'(early_choice.reach) < 7'd63) ?
                              early_choice.chosen + 6'(early_choice.reach) : 6'd63;
            end

            // the codes either side, for the probe that passed
            COMMAND_RECENTRE: begin
                early_write = 1'b1;
                if (early_choice.chosen != 6'd63)
                    early_code = early_choice.chosen + 1'b1;
            end

            COMMAND_LANDING: begin
                early_code = 6'(7'(early_choice.chosen) + early.period_codes);
            end

            COMMAND_RETRY, COMMAND_UNDO: begin
                early_write = 1'b1;
            end

            default: ;
        endcase
    end

    // second place
    assign nearer_crossing = late_crossing_sum < 8'd127 - 8'(measured_code);
    assign nearer_centre   = late_centre_sum < 8'd127 - 8'(measured_code);
    assign crossing_half   = 6'((late_middle - late_sweep.crossing) >> 1);

    // |centre - 63| <= |crossing - 63| exactly when (centre - crossing) and
    // (centre + crossing - 126) are not of one strict sign.
    assign nearer_middle   = late_offset_sum == '0 || late_total == '0 || late_offset_sum[8] != late_total[8];
    assign candidate       = (late_turned + late_distance) ^ {7{late_upper}};
    assign writes_target   = late_write && (late_command != COMMAND_RETRY || late_pass);

    // Codes of one clock period, two UI, from the first and third phase
    // toggles or else twice the codes a UI. The tables drift after training,
    // so a hop that would leave the line stops short of its end and the
    // landing search finds the eye. A hop cut short must still move by more
    // than a quarter of a period, which a whole one always does.
    assign up_fits         = 8'(late_reach_above) + 8'(late.period_codes) < 8'd63;
    assign up_short        = 8'(late_reach_above) + 8'(late.period_codes[6:2]) < 8'd62;
    assign down_fits       = !late_reach_below[6] && late_reach_below >= late.period_codes;
    assign down_short      = !late_reach_below[6] && late_reach_below > 7'(late.period_codes[6:2]);
    assign up_code         = up_fits ? late_code : 6'd62 - 6'(late_choice.reach);
    assign down_code       = down_fits ? late_down_code : 6'(late_choice.reach) + 6'd1;
    assign up_ready        = late_at_low && (up_fits ? late.period_codes != '0 : up_short) && late_delay_room;
    assign down_ready      = late_reach_above >= 7'd63 &&
                             (down_fits ? late.period_codes != '0 : down_short) && late_delay_spare;
    assign hop_up          = late_pass && late.unit_known && late_choice.up_ready;
    assign hop_down        = late_pass && late.unit_known && !late_choice.up_ready && late_choice.down_ready;
    assign trial_code      = held_below ? 10'(late_choice.chosen) - 10'(late_offset) :
                                          10'(late_choice.chosen) + 10'(late_offset);

    always_comb begin
        lane_code = late_code;
        if (late_command == COMMAND_RECENTRE) begin
            // one code toward the probe that passed
            if (late_pass && !late_mark)
                lane_code = late_code;
            else if (late_mark && !late_pass && late_choice.chosen != 6'd0)
                lane_code = late_choice.chosen - 1'b1;
            else
                lane_code = late_choice.chosen;
        end else if (late_command == COMMAND_UNDO) begin
            if (late_pass && (late_choice.hopped_up || late_choice.hopped_down))
                lane_code = late_choice.origin;
            else
                lane_code = late_choice.chosen;
        end else if (late_command == COMMAND_HOP) begin
            lane_code = (hop_up || hop_down) ? late_choice.landing : late_choice.chosen;
        end else if (late_command == COMMAND_RETRY) begin
            // a lane whose landing failed tries the next code of the search
            if (trial_code[9])
                lane_code = 6'd0;
            else if (trial_code > 10'd63)
                lane_code = 6'd63;
            else
                lane_code = 6'(trial_code);
        end
    end

    // one lane's step of the command
    always_comb begin
        updated        = late;
        updated_sweep  = late_sweep;
        updated_choice = late_choice;
        late_slip      = 1'b0;
        late_advance   = 1'b0;
        late_found     = 1'b0;

        case (late_command)
            COMMAND_START: begin
                updated_sweep.in_run     = 1'b0;
                updated_sweep.has_centre = 1'b0;
                updated_sweep.has_low    = 1'b0;
                updated_sweep.crossings  = '0;
                updated.toggles          = '0;
                updated.unit_known       = 1'b0;
            end

            COMMAND_STEP: begin
                // phase toggles mark UI boundaries
                updated_sweep.last_phase = late_mark;
                if (late_toggle) begin
                    if (late.toggles == 2'd0) begin
                        updated_sweep.first_toggle = measured_code;
                    end else if (late.toggles == 2'd1) begin
                        updated.unit_codes = late_toggle_span;
                        updated.unit_known = 1'b1;
                    end else if (late.toggles == 2'd2)
                        updated.period_codes = 7'(late_toggle_span);
                    if (late.toggles != 2'd3)
                        updated.toggles = late.toggles + 1'b1;
                end

                // Runs of passing codes on a linear axis. A failing run with
                // passing codes on both sides is a crossing between eyes.
                if (measured_code == '0) begin
                    updated_sweep.run_start = '0;
                    updated_sweep.in_run    = late_pass;
                    late_found              = late_pass;
                end else if (late_pass && !late_sweep.in_run) begin
                    updated_sweep.run_start = measured_code;
                    updated_sweep.in_run    = 1'b1;
                    late_found              = 1'b1;
                    if (late_sweep.run_start != '0) begin
                        if (late_sweep.crossings == 2'd0) begin
                            updated_sweep.crossing = late_middle;
                        end else begin
                            if (nearer_crossing)
                                updated_sweep.crossing = late_middle;
                            if (late_sweep.crossings == 2'd1 && late.toggles < 2'd2) begin
                                updated.unit_codes = crossing_half;
                                updated.unit_known = 1'b1;
                            end
                        end
                        if (late_sweep.crossings != 2'd2)
                            updated_sweep.crossings = late_sweep.crossings + 1'b1;
                    end
                end else if (!late_pass && late_sweep.in_run) begin
                    updated_sweep.in_run    = 1'b0;
                    updated_sweep.run_start = measured_code;
                    if (late_sweep.run_start == '0) begin
                        updated_sweep.has_low = 1'b1;
                        updated_sweep.low_end = measured_code - 6'd1;
                    end else if (!late_sweep.has_centre || nearer_centre) begin
                        updated_sweep.has_centre = 1'b1;
                        updated_sweep.centre     = late_middle;
                        updated_sweep.width      = late_run_width;
                    end
                end
            end

            COMMAND_UNIT: begin
                updated.unit_codes = late_unit;
                updated.unit_known = late.unit_known || shared_known;
                if (late.toggles != 2'd3)
                    updated.period_codes = {late_unit, 1'b0};
            end

            // the eye centre beside the crossing nearest the middle
            COMMAND_CANDIDATE: begin
                updated_sweep.crossing = candidate;
            end

            // A run still open after code 63 starts at run_start. A run cut
            // by an end is never taken as centred while another choice
            // exists, and a run as long as a UI holds two eyes.
            COMMAND_CHOICE: begin
                updated_choice.hopped_up   = 1'b0;
                updated_choice.hopped_down = 1'b0;
                if (late_sweep.has_centre && late_narrow &&
                    (late_sweep.crossings == 2'd0 || late_near_crossing || nearer_middle)) begin
                    updated_choice.chosen = late_centre_code;
                    updated_choice.reach  = late_sweep.width[5:2];
                end else if (late_sweep.crossings != 2'd0) begin
                    updated_choice.chosen = late_crossing_code;
                    updated_choice.reach  = late.unit_codes[5:3];
                end else if (late_sweep.has_low) begin
                    updated_choice.chosen = late_low_code;
                    updated_choice.reach  = late_sweep.low_end[5:2];
                end else if (late_sweep.in_run) begin
                    updated_choice.chosen = {1'b1, late_sweep.run_start[5:1]};
                    updated_choice.reach  = 4'((6'd63 - late_sweep.run_start) >> 2);
                end else begin
                    updated_choice.chosen = 6'd32;
                    updated_choice.reach  = '0;
                end
            end

            COMMAND_RECENTRE: begin
                updated_choice.chosen = lane_code;
            end

            // where a hop would land, a turn before it is made
            COMMAND_LANDING: begin
                updated_choice.landing    = up_ready ? up_code : down_code;
                updated_choice.up_ready   = up_ready;
                updated_choice.down_ready = down_ready;
            end

            // One clock period toward the middle near an end of the line. A
            // move to a later sample skips two bits, so des8to16 delays two
            // more, and a move to an earlier one takes two off.
            COMMAND_HOP: begin
                updated_choice.origin      = late_choice.chosen;
                updated_choice.chosen      = lane_code;
                updated_choice.trial       = lane_code;
                updated_choice.hopped_up   = hop_up;
                updated_choice.hopped_down = hop_down;
                late_slip                  = hop_up;
                late_advance               = hop_down;
            end

            COMMAND_RETRY: begin
                if (late_pass)
                    updated_choice.trial = lane_code;
            end

            // A landing that passed becomes the lane's code, and the move
            // gives the codes of one clock period at the new tables.
            COMMAND_SETTLE: begin
                if (late_pass && (late_choice.hopped_up || late_choice.hopped_down)) begin
                    updated_choice.chosen = late_choice.trial;
                    updated.period_codes  = 7'(late_span);
                end
            end

            COMMAND_UNDO: begin
                if (late_pass && (late_choice.hopped_up || late_choice.hopped_down)) begin
                    updated_choice.chosen      = late_choice.origin;
                    updated_choice.hopped_up   = 1'b0;
                    updated_choice.hopped_down = 1'b0;
                    late_advance               = late_choice.hopped_up;
                    late_slip                  = late_choice.hopped_down;
                end
            end

            default: ;
        endcase

        case (late_command)
            COMMAND_START, COMMAND_STEP, COMMAND_UNIT, COMMAND_CANDIDATE:
                updated.record = updated_sweep;
            default:
                updated.record = updated_choice;
        endcase
    end

    // The ring, the registers between its places and the targets carry no
    // reset: every field is written by a command before any command reads
    // it, and the targets are used only once all of them have been set.
    always_ff @(posedge clk) begin
        // the ring turns every cycle
        for (int n = 0; n < LANES - 3; n++)
            ring[n] <= ring[n+1];
        ring[LANES-3] <= settled_active ? settled : ring[LANES-2];
        ring[LANES-2] <= late;
        ring[LANES-1] <= early;
        settled       <= updated;

        late_command       <= command;
        late_lane          <= head;
        late_pass          <= early_pass;
        late_mark          <= early_mark;
        late_toggle        <= toggle;
        late_toggle_span   <= toggle_span;
        late_middle        <= closed_middle;
        late_run_width     <= run_width;
        late_crossing_sum  <= crossing_sum;
        late_centre_sum    <= centre_sum;
        late_cut           <= cut;
        late_toggle_lower  <= toggle_lower;
        late_cut_lower     <= cut_lower;
        late_gap           <= cut_gap;
        late_unit          <= lane_unit;
        late_upper         <= upper;
        late_turned        <= turned;
        late_distance      <= centre_distance;
        late_narrow        <= narrow;
        late_near_crossing <= near_crossing;
        late_offset_sum    <= offset;
        late_total         <= total;
        late_centre_code   <= centre_code;
        late_crossing_code <= crossing_code;
        late_low_code      <= low_code;
        late_span          <= trial_span;
        late_code          <= early_code;
        late_down_code     <= 6'(7'(early_choice.chosen) - early.period_codes);
        late_at_low        <= at_low;
        late_reach_above   <= reach_above;
        late_reach_below   <= reach_below;
        late_delay_room    <= early_room;
        late_delay_spare   <= early_spare;
        late_offset        <= trial_offset;
        late_write         <= early_write;

        write_select <= (late_active && writes_target) ? LANES'(1) << late_lane : '0;
        write_code   <= lane_code;

        // the slice's figures, one lane a cycle
        if (remaining == '0 && chain == COMMAND_GATHER) begin
            shared_known <= 1'b0;
            shared_unit  <= '0;
            shared_lower <= 6'd32;
            shared_width <= '0;
            shared_gap   <= 6'd63;
        end
        if (late_active && late_command == COMMAND_GATHER) begin
            if (late.unit_known) begin
                shared_known <= 1'b1;
                if (late.unit_codes > shared_unit)
                    shared_unit <= late.unit_codes;
            end
            if (late_toggle_lower > shared_lower && late_toggle_lower >= late_cut_lower)
                shared_lower <= late_toggle_lower;
            else if (late_cut_lower > shared_lower && late_cut_lower > late_toggle_lower)
                shared_lower <= late_cut_lower;
            if (late_sweep.has_centre && late_sweep.width > shared_width)
                shared_width <= late_sweep.width;
            if (late_cut && late_gap < shared_gap)
                shared_gap <= late_gap;
        end

        for (int n = 0; n < LANES; n++) begin
            if (broadcast)
                target[6*n +: 6] <= broadcast_code;
            else if (write_select[n])
                target[6*n +: 6] <= write_code;
        end

        // a command's lanes
        if (accept) begin
            held_pass <= lane_pass;
            held_mark <= lane_phase;
            case (incoming)
                COMMAND_STEP: begin
                    measured_code <= sweep_next - 1'b1;
                end
                COMMAND_RECENTRE: begin
                    held_pass <= high_pass;
                    held_mark <= low_pass;
                end
                // the bit delay keeps its range after a slip of two either way
                COMMAND_LANDING: begin
                    held_pass <= hop_enable;
                    for (int n = 0; n < LANES; n++) begin
                        held_room[n]  <= bit_delay[6*n +: 6] <= 6'd61;
                        held_spare[n] <= bit_delay[6*n +: 6] >= 6'd2;
                    end
                end
                COMMAND_RETRY: begin
                    held_pass     <= hop_lanes;
                    held_multiple <= 4'(retry_index[3:1]) + 4'd1;
                    held_below    <= retry_index[0];
                end
                COMMAND_SETTLE, COMMAND_UNDO: begin
                    held_pass <= hop_lanes;
                end
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            head           <= '0;
            command        <= COMMAND_NONE;
            chain          <= COMMAND_NONE;
            remaining      <= '0;
            late_active    <= 1'b0;
            settled_active <= 1'b0;
            write_pending  <= 1'b0;
            written        <= 1'b0;
            sweep_next     <= 6'd1;
            target_known   <= 1'b0;
            lane_found     <= '0;
            hopped         <= '0;
            slip_two       <= '0;
            advance_two    <= '0;
            code           <= '0;
            walk_timer     <= '0;
            walking        <= 1'b0;
            holding        <= 1'b0;
            accept         <= 1'b1;
        end else begin
            head           <= (head == INDEX_BITS'(LANES - 1)) ? '0 : head + 1'b1;
            late_active    <= remaining != '0;
            settled_active <= late_active;
            write_pending  <= late_active && writes_target;
            written        <= write_pending;

            // the lane's outputs
            slip_two    <= '0;
            advance_two <= '0;
            if (late_active) begin
                slip_two[late_lane]    <= late_slip;
                advance_two[late_lane] <= late_advance;
                if (late_found)
                    lane_found[late_lane] <= 1'b1;
                if (late_command == COMMAND_HOP || late_command == COMMAND_UNDO)
                    hopped[late_lane] <= updated_choice.hopped_up || updated_choice.hopped_down;
            end

            // Once aligned, a code walks to its target by at most WALK_STEP codes
            // every four cycles. A jump of a UI or more down the line would
            // merge output edges, and the bits lost would depend on how far it
            // went; small steps keep a lane's bit offset a function of its code.
            // A step ends on the next boundary of WALK_STEP codes toward the
            // target, or on the target within its block, so it needs no
            // subtraction.
            walk_timer <= walk_timer + 1'b1;
            for (int n = 0; n < LANES; n++) begin
                if (broadcast)
                    code[6*n +: 6] <= broadcast_code;
                else if (walk_timer == '1 && target_known) begin
                    if (target[6*n + BLOCK_BITS +: 6 - BLOCK_BITS] > code[6*n + BLOCK_BITS +: 6 - BLOCK_BITS])
                        code[6*n +: 6] <= {code[6*n + BLOCK_BITS +: 6 - BLOCK_BITS] + 1'b1, {BLOCK_BITS{1'b0}}};
                    else if (target[6*n + BLOCK_BITS +: 6 - BLOCK_BITS] < code[6*n + BLOCK_BITS +: 6 - BLOCK_BITS])
                        code[6*n +: 6] <= {code[6*n + BLOCK_BITS +: 6 - BLOCK_BITS] - 1'b1, {BLOCK_BITS{1'b1}}};
                    else
                        code[6*n +: 6] <= target[6*n +: 6];
                end
            end
            walking <= target_known && code != target;
            holding <= (remaining != '0 && command != COMMAND_STEP) || chain != COMMAND_NONE ||
                       (accept && incoming != COMMAND_NONE && (incoming != COMMAND_STEP || sweep_next == '0));
            accept  <= chain == COMMAND_NONE &&
                       (remaining == (INDEX_BITS + 1)'(1) || (remaining == '0 && incoming == COMMAND_NONE));

            if (remaining != '0) begin
                remaining <= remaining - 1'b1;
            end else if (chain != COMMAND_NONE) begin
                // the choice after a sweep, and a hop after its landing
                command   <= chain;
                remaining <= (chain == COMMAND_ESTIMATE) ? (INDEX_BITS + 1)'(ESTIMATE_CYCLES) :
                                                           (INDEX_BITS + 1)'(LANES);
                case (chain)
                    COMMAND_GATHER:    chain <= COMMAND_ESTIMATE;
                    COMMAND_ESTIMATE:  chain <= COMMAND_UNIT;
                    COMMAND_UNIT:      chain <= COMMAND_CANDIDATE;
                    COMMAND_CANDIDATE: chain <= COMMAND_CHOICE;
                    default:           chain <= COMMAND_NONE;
                endcase
            end else begin
                // commands, one at a time
                command   <= incoming;
                remaining <= (incoming == COMMAND_NONE) ? '0 : (INDEX_BITS + 1)'(LANES);
                if (incoming == COMMAND_LANDING)
                    chain <= COMMAND_HOP;
                if (incoming == COMMAND_START) begin
                    sweep_next   <= 6'd1;
                    lane_found   <= '0;
                    hopped       <= '0;
                    target_known <= 1'b1;
                end
                // the next code on every lane while the ring records this one
                if (incoming == COMMAND_STEP) begin
                    if (sweep_next != '0)
                        sweep_next <= sweep_next + 1'b1;
                    else
                        chain <= COMMAND_GATHER;
                end
            end

            if (set_all)
                target_known <= 1'b1;
        end
    end

endmodule
