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

    typedef enum logic [3:0] {
        COMMAND_NONE,
        COMMAND_START,
        COMMAND_STEP,
        COMMAND_GATHER,
        COMMAND_FINISH,
        COMMAND_CHOSEN,
        COMMAND_PROBE_LOW,
        COMMAND_PROBE_HIGH,
        COMMAND_RECENTRE,
        COMMAND_HOP,
        COMMAND_RETRY,
        COMMAND_SETTLE,
        COMMAND_UNDO
    } command_t;

    // centres and crossings in half codes
    typedef struct packed {
        logic       in_run;
        logic       has_centre;
        logic       has_low;
        logic       last_phase;
        logic [5:0] run_start;
        logic [6:0] centre;
        logic [5:0] width;
        logic [5:0] low_end;
        logic [1:0] crossings;
        logic [6:0] first_crossing;
        logic [6:0] crossing;
        logic [5:0] first_toggle;
        logic       unit_known;
        logic [5:0] unit_codes;
        logic [6:0] period_codes;
        logic [1:0] toggles;
        logic [5:0] chosen;
        logic [5:0] origin;
        logic [3:0] reach;
        logic       hopped_up;
        logic       hopped_down;
    } lane_state_t;

    function automatic logic [6:0] distance(input logic [6:0] a, input logic [6:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic logic [5:0] larger(input logic [5:0] a, input logic [5:0] b);
        return (a > b) ? a : b;
    endfunction

    // Every lane's state circulates through one ring, so a single datapath
    // serves all lanes: a command takes one turn of the ring, a lane a cycle.
    lane_state_t           ring [LANES];
    logic [INDEX_BITS-1:0] head;
    command_t              command;
    logic [INDEX_BITS:0]   remaining;
    logic                  finish_pending;
    logic [5:0]            sweep_code;
    logic [5:0]            measured_code;

    logic [LANES-1:0]      held_pass;
    logic [LANES-1:0]      held_phase;
    logic [LANES-1:0]      held_other;

    lane_state_t           current;
    lane_state_t           updated;
    logic                  head_pass;
    logic                  head_phase;
    logic                  head_other;
    logic [5:0]            head_delay;
    logic [5:0]            head_code;
    logic                  write_code;
    logic                  head_slip;
    logic                  head_advance;
    logic                  head_found;

    logic [6:0]            closed_middle;
    logic [6:0]            hop_codes;
    logic [5:0]            lane_lower;
    logic [5:0]            shared_unit;
    logic                  shared_known;
    logic [5:0]            shared_lower;
    logic [5:0]            shared_width;
    logic [5:0]            shared_gap;
    logic [6:0]            eye_and_gap;
    logic [5:0]            unit;
    logic [6:0]            sum_below;
    logic [6:0]            sum_above;
    logic [6:0]            far_below;
    logic [6:0]            far_above;
    logic [6:0]            from_crossing;
    logic                  crossing_inside;
    logic [6:0]            best_distance;
    logic [5:0]            up_code;
    logic [5:0]            down_code;
    logic [5:0]            lane_code;
    logic [LANES*6-1:0]    target;
    logic [1:0]            walk_timer;
    logic [3:0]            held_index;
    logic [3:0]            step_size;
    logic [6:0]            trial_offset;
    logic [7:0]            trial_code;

    assign current    = ring[0];
    assign head_pass  = held_pass[head];
    assign head_phase = held_phase[head];
    assign head_other = held_other[head];
    assign head_delay = bit_delay[6*head +: 6];

    // A step moves every code at once and leaves the ring to record the
    // last one, so only the final step and the lane-by-lane commands hold
    // the measurements back.
    assign busy = ((remaining != '0) && (command != COMMAND_STEP || measured_code == 6'd63)) || finish_pending ||
                  (code != target);

    // Codes of one clock period, two UI. The tables drift after training,
    // so a hop that would leave the line stops short of its end and the
    // landing search below finds the eye.
    assign hop_codes = (current.toggles == 2'd3) ? current.period_codes : {current.unit_codes, 1'b0};
    assign up_code   = (7'(current.chosen) + hop_codes + 7'(current.reach) < 7'd63) ?
                       6'(7'(current.chosen) + hop_codes) : 6'd62 - 6'(current.reach);
    assign down_code = (7'(current.chosen) >= hop_codes + 7'(current.reach) + 7'd1) ?
                       6'(7'(current.chosen) - hop_codes) : 6'(current.reach) + 6'd1;

    // landing search: reach, then twice, three times... either side
    assign lane_code    = target[6*head +: 6];
    assign step_size    = (current.reach == '0) ? 4'd1 : current.reach;
    assign trial_offset = 7'((4'(held_index[3:1]) + 4'd1) * step_size);
    assign trial_code   = held_index[0] ? 8'(current.chosen) - 8'(trial_offset) : 8'(current.chosen) + 8'(trial_offset);

    // middle of the run that the code just measured closes: a passing run
    // closed by a failing code, or a crossing closed by a passing one
    assign closed_middle = 7'(current.run_start) + 7'(measured_code) - 7'd1;

    // A lane whose only runs are cut at both ends, and a lane with a single
    // phase toggle, bound the codes a UI from below. The deskew lines are
    // alike, so the bounds and the measured values are shared by the slice.
    always_comb begin
        lane_lower = 6'd32;
        if (current.toggles == 2'd1)
            lane_lower = larger(current.first_toggle, 6'd63 - current.first_toggle);
        if (current.has_low && current.in_run && !current.has_centre)
            lane_lower = larger(lane_lower, larger(current.run_start, 6'd63 - current.low_end));
    end

    // Codes a UI: the lane's own from two phase toggles or two crossings,
    // else the slice's. Failing that, a whole eye bounded on both sides on
    // one lane and the narrowest crossing between two runs on another add up
    // to a UI, because the lanes are alike; else a quarter of the way from
    // the slice's bound to a line of exactly one UI.
    assign eye_and_gap = 7'(shared_width) + 7'(shared_gap) + 7'd1;

    always_comb begin
        if (current.unit_known)
            unit = current.unit_codes;
        else if (shared_known)
            unit = shared_unit;
        else if (shared_width != '0 && shared_gap != 6'd63 && eye_and_gap <= 7'd63)
            unit = larger(6'(eye_and_gap), shared_lower);
        else
            unit = shared_lower + ((6'd63 - shared_lower) >> 2);
    end

    // eye centres half a UI and one and a half UI from the crossing nearest
    // the middle, in half codes, and the one nearest the middle inside the line
    always_comb begin
        sum_below = current.crossing - 7'(unit);
        sum_above = current.crossing + 7'(unit);
        far_below = sum_below - 7'({unit, 1'b0});
        far_above = sum_above + 7'({unit, 1'b0});
        from_crossing   = current.crossing;
        crossing_inside = 1'b0;
        best_distance   = 7'd127;
        if (current.crossing >= 7'(unit)) begin
            from_crossing   = sum_below;
            crossing_inside = 1'b1;
            best_distance   = distance(sum_below, MIDDLE);
        end
        if ({1'b0, current.crossing} + 8'(unit) <= 8'd126 && distance(sum_above, MIDDLE) < best_distance) begin
            from_crossing   = sum_above;
            crossing_inside = 1'b1;
            best_distance   = distance(sum_above, MIDDLE);
        end
        if ({1'b0, current.crossing} >= 8'(unit) * 8'd3 && distance(far_below, MIDDLE) < best_distance) begin
            from_crossing   = far_below;
            crossing_inside = 1'b1;
            best_distance   = distance(far_below, MIDDLE);
        end
        if ({1'b0, current.crossing} + 8'(unit) * 8'd3 <= 8'd126 && distance(far_above, MIDDLE) < best_distance) begin
            from_crossing   = far_above;
            crossing_inside = 1'b1;
        end
    end

    // one lane's step of the command
    always_comb begin
        updated      = current;
        head_code    = current.chosen;
        write_code   = 1'b0;
        head_slip    = 1'b0;
        head_advance = 1'b0;
        head_found   = 1'b0;

        case (command)
            COMMAND_START: begin
                updated.in_run      = 1'b0;
                updated.has_centre  = 1'b0;
                updated.has_low     = 1'b0;
                updated.toggles     = '0;
                updated.crossings   = '0;
                updated.unit_known  = 1'b0;
                updated.hopped_up   = 1'b0;
                updated.hopped_down = 1'b0;
            end

            COMMAND_STEP: begin
                // phase toggles mark UI boundaries
                updated.last_phase = head_phase;
                if (measured_code != '0 && head_phase != current.last_phase) begin
                    if (current.toggles == 2'd0) begin
                        updated.first_toggle = measured_code;
                    end else if (current.toggles == 2'd1) begin
                        updated.unit_codes = measured_code - current.first_toggle;
                        updated.unit_known = 1'b1;
                    end else if (current.toggles == 2'd2)
                        updated.period_codes = 7'(measured_code - current.first_toggle);
                    if (current.toggles != 2'd3)
                        updated.toggles = current.toggles + 1'b1;
                end

                // Runs of passing codes on a linear axis. A failing run with
                // passing codes on both sides is a crossing between eyes.
                if (measured_code == '0) begin
                    updated.run_start = '0;
                    updated.in_run    = head_pass;
                    head_found        = head_pass;
                end else if (head_pass && !current.in_run) begin
                    updated.run_start = measured_code;
                    updated.in_run    = 1'b1;
                    head_found        = 1'b1;
                    if (current.run_start != '0) begin
                        if (current.crossings == 2'd0) begin
                            updated.first_crossing = closed_middle;
                            updated.crossing       = closed_middle;
                        end else begin
                            if (distance(closed_middle, MIDDLE) < distance(current.crossing, MIDDLE))
                                updated.crossing = closed_middle;
                            if (current.crossings == 2'd1 && current.toggles < 2'd2) begin
                                updated.unit_codes = 6'((closed_middle - current.first_crossing) >> 1);
                                updated.unit_known = 1'b1;
                            end
                        end
                        if (current.crossings != 2'd2)
                            updated.crossings = current.crossings + 1'b1;
                    end
                end else if (!head_pass && current.in_run) begin
                    updated.in_run    = 1'b0;
                    updated.run_start = measured_code;
                    if (current.run_start == '0) begin
                        updated.has_low = 1'b1;
                        updated.low_end = measured_code - 6'd1;
                    end else if (!current.has_centre ||
                                 distance(closed_middle, MIDDLE) < distance(current.centre, MIDDLE)) begin
                        updated.has_centre = 1'b1;
                        updated.centre     = closed_middle;
                        updated.width      = measured_code - 6'd1 - current.run_start;
                    end
                end
            end

            // A run still open after code 63 starts at run_start. A run cut
            // by an end is never taken as centred while another choice
            // exists, and a run as long as a UI holds two eyes.
            COMMAND_FINISH: begin
                updated.unit_codes = unit;
                updated.unit_known = current.unit_known || shared_known;
                if (current.has_centre && 7'(current.width) + 7'd1 < 7'(unit) &&
                    (current.crossings == 2'd0 || !crossing_inside ||
                     distance(current.centre, from_crossing) <= 7'(unit >> 1) ||
                     distance(current.centre, MIDDLE) <= distance(from_crossing, MIDDLE))) begin
                    updated.chosen = 6'((current.centre + 7'd1) >> 1);
                    updated.reach  = current.width[5:2];
                end else if (current.crossings != 2'd0 && crossing_inside) begin
                    updated.chosen = 6'((from_crossing + 7'd1) >> 1);
                    updated.reach  = unit[5:3];
                end else if (current.has_low) begin
                    updated.chosen = 6'((7'(current.low_end) + 7'd1) >> 1);
                    updated.reach  = current.low_end[5:2];
                end else if (current.in_run) begin
                    updated.chosen = 6'((7'(current.run_start) + 7'd64) >> 1);
                    updated.reach  = 4'((6'd63 - current.run_start) >> 2);
                end else begin
                    updated.chosen = 6'd32;
                    updated.reach  = '0;
                end
            end

            COMMAND_CHOSEN: begin
                write_code = 1'b1;
            end

            // probes a quarter of the eye either side of the chosen code
            COMMAND_PROBE_LOW: begin
                write_code = 1'b1;
                head_code  = (current.chosen > 6'(current.reach)) ? current.chosen - 6'(current.reach) : 6'd0;
            end

            COMMAND_PROBE_HIGH: begin
                write_code = 1'b1;
                head_code  = (7'(current.chosen) + 7'(current.reach) < 7'd63) ?
                             current.chosen + 6'(current.reach) : 6'd63;
            end

            // one code toward the probe that passed
            COMMAND_RECENTRE: begin
                write_code = 1'b1;
                if (head_pass && !head_other && current.chosen != 6'd63)
                    updated.chosen = current.chosen + 1'b1;
                else if (head_other && !head_pass && current.chosen != 6'd0)
                    updated.chosen = current.chosen - 1'b1;
                head_code = updated.chosen;
            end

            // One clock period toward the middle near an end of the line. A
            // move to a later sample skips two bits, so des8to16 delays two
            // more, and a move to an earlier one takes two off.
            COMMAND_HOP: begin
                write_code          = 1'b1;
                updated.hopped_up   = 1'b0;
                updated.hopped_down = 1'b0;
                updated.origin      = current.chosen;
                if (head_pass && current.unit_known) begin
                    if (current.chosen <= 6'(current.reach) && up_code > current.chosen + 6'(hop_codes[6:2]) &&
                        head_delay <= 6'd61) begin
                        updated.chosen    = up_code;
                        updated.hopped_up = 1'b1;
                        head_slip         = 1'b1;
                    end else if (7'(current.chosen) + 7'(current.reach) >= 7'd63 &&
                                 down_code + 6'(hop_codes[6:2]) < current.chosen && head_delay >= 6'd2) begin
                        updated.chosen      = down_code;
                        updated.hopped_down = 1'b1;
                        head_advance        = 1'b1;
                    end
                end
                head_code = updated.chosen;
            end

            // a lane whose landing failed tries the next code of the search
            COMMAND_RETRY: begin
                if (head_pass) begin
                    write_code = 1'b1;
                    if (trial_code[7])
                        head_code = 6'd0;
                    else if (trial_code > 8'd63)
                        head_code = 6'd63;
                    else
                        head_code = 6'(trial_code);
                end
            end

            // A landing that passed becomes the lane's code, and the move
            // gives the codes of one clock period at the new tables.
            COMMAND_SETTLE: begin
                if (head_pass && (current.hopped_up || current.hopped_down)) begin
                    updated.chosen       = lane_code;
                    updated.period_codes = (lane_code > current.origin) ? 7'(lane_code - current.origin) :
                                                                          7'(current.origin - lane_code);
                    updated.toggles      = 2'd3;
                end
            end

            COMMAND_UNDO: begin
                write_code = 1'b1;
                if (head_pass && (current.hopped_up || current.hopped_down)) begin
                    updated.chosen      = current.origin;
                    updated.hopped_up   = 1'b0;
                    updated.hopped_down = 1'b0;
                    head_advance        = current.hopped_up;
                    head_slip           = current.hopped_down;
                end
                head_code = updated.chosen;
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            for (int n = 0; n < LANES; n++)
                ring[n] <= '0;
            head           <= '0;
            command        <= COMMAND_NONE;
            remaining      <= '0;
            finish_pending <= 1'b0;
            shared_known   <= 1'b0;
            shared_unit    <= '0;
            shared_lower   <= 6'd32;
            shared_width   <= '0;
            shared_gap     <= 6'd63;
            sweep_code     <= '0;
            measured_code  <= '0;
            held_pass      <= '0;
            held_phase     <= '0;
            held_other     <= '0;
            held_index     <= '0;
            lane_found     <= '0;
            hopped         <= '0;
            slip_two       <= '0;
            advance_two    <= '0;
            code           <= '0;
            target         <= '0;
            walk_timer     <= '0;
        end else begin
            // the ring turns every cycle
            for (int n = 0; n < LANES - 1; n++)
                ring[n] <= ring[n+1];
            ring[LANES-1] <= (remaining != '0) ? updated : current;
            head          <= (head == INDEX_BITS'(LANES - 1)) ? '0 : head + 1'b1;

            slip_two    <= '0;
            advance_two <= '0;

            if (remaining != '0) begin
                remaining <= remaining - 1'b1;
                if (write_code)
                    target[6*head +: 6] <= head_code;
                slip_two[head]    <= head_slip;
                advance_two[head] <= head_advance;
                if (head_found)
                    lane_found[head] <= 1'b1;
                if (command == COMMAND_HOP || command == COMMAND_UNDO)
                    hopped[head] <= updated.hopped_up || updated.hopped_down;

                if (remaining == (INDEX_BITS + 1)'(1) && command == COMMAND_STEP && measured_code == 6'd63)
                    finish_pending <= 1'b1;
            end else if (finish_pending) begin
                // the slice's codes a UI first, then every lane's choice
                finish_pending <= (command == COMMAND_STEP);
                if (command == COMMAND_STEP)
                    command <= COMMAND_GATHER;
                else
                    command <= COMMAND_FINISH;
                remaining      <= (INDEX_BITS + 1)'(LANES);
                if (command == COMMAND_STEP) begin
                    shared_known <= 1'b0;
                    shared_unit  <= '0;
                    shared_lower <= 6'd32;
                    shared_width <= '0;
                    shared_gap   <= 6'd63;
                end
            end

            if (remaining != '0 && command == COMMAND_GATHER) begin
                if (current.unit_known) begin
                    shared_known <= 1'b1;
                    if (current.unit_codes > shared_unit)
                        shared_unit <= current.unit_codes;
                end
                if (lane_lower > shared_lower)
                    shared_lower <= lane_lower;
                if (current.has_centre && current.width > shared_width)
                    shared_width <= current.width;
                if (current.has_low && current.in_run && !current.has_centre &&
                    current.run_start - current.low_end - 6'd1 < shared_gap)
                    shared_gap <= current.run_start - current.low_end - 6'd1;
            end

            // Once aligned, a code walks to its target by at most WALK_STEP codes
            // every four cycles. A jump of a UI or more down the line would
            // merge output edges, and the bits lost would depend on how far it
            // went; small steps keep a lane's bit offset a function of its code.
            walk_timer <= walk_timer + 1'b1;
            if (walk_timer == '1) begin
                for (int n = 0; n < LANES; n++) begin
                    if (target[6*n +: 6] > code[6*n +: 6])
                        code[6*n +: 6] <= (target[6*n +: 6] - code[6*n +: 6] > 6'(WALK_STEP)) ?
                                          code[6*n +: 6] + 6'(WALK_STEP) : target[6*n +: 6];
                    else if (target[6*n +: 6] < code[6*n +: 6])
                        code[6*n +: 6] <= (code[6*n +: 6] - target[6*n +: 6] > 6'(WALK_STEP)) ?
                                          code[6*n +: 6] - 6'(WALK_STEP) : target[6*n +: 6];
                end
            end

            // commands, one at a time, each for one turn of the ring
            if (remaining == '0 && !finish_pending) begin
                remaining  <= (INDEX_BITS + 1)'(LANES);
                held_pass  <= lane_pass;
                held_phase <= lane_phase;
                held_other <= '0;
                if (sweep_start) begin
                    command    <= COMMAND_START;
                    sweep_code <= '0;
                    lane_found <= '0;
                    hopped     <= '0;
                    code       <= '0;
                    target     <= '0;
                end else if (sweep_step) begin
                    // the next code on every lane while the ring records this one
                    command       <= COMMAND_STEP;
                    measured_code <= sweep_code;
                    if (sweep_code != 6'd63) begin
                        sweep_code <= sweep_code + 1'b1;
                        for (int n = 0; n < LANES; n++)
                            code[6*n +: 6]   <= sweep_code + 1'b1;
                        for (int n = 0; n < LANES; n++)
                            target[6*n +: 6] <= sweep_code + 1'b1;
                    end
                end else if (use_chosen) begin
                    command <= COMMAND_CHOSEN;
                end else if (probe_low) begin
                    command <= COMMAND_PROBE_LOW;
                end else if (probe_high) begin
                    command <= COMMAND_PROBE_HIGH;
                end else if (recentre) begin
                    command    <= COMMAND_RECENTRE;
                    held_pass  <= high_pass;
                    held_other <= low_pass;
                end else if (hop) begin
                    command   <= COMMAND_HOP;
                    held_pass <= hop_enable;
                end else if (hop_retry) begin
                    command    <= COMMAND_RETRY;
                    held_pass  <= hop_lanes;
                    held_index <= retry_index;
                end else if (hop_settle) begin
                    command   <= COMMAND_SETTLE;
                    held_pass <= hop_lanes;
                end else if (hop_undo) begin
                    command   <= COMMAND_UNDO;
                    held_pass <= hop_lanes;
                end else begin
                    remaining <= '0;
                end
            end

            // forced codes for the coarse trim
            if (set_all) begin
                for (int n = 0; n < LANES; n++)
                    code[6*n +: 6] <= set_value;
                for (int n = 0; n < LANES; n++)
                    target[6*n +: 6] <= set_value;
            end
        end
    end

endmodule
