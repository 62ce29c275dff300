`timescale 1ps / 1ps

module rx_logic #(
    parameter int LANES            = 17,
    parameter int CLOCK_LANE       = 8,
    parameter int FIFO_DEPTH       = 8,
    parameter int SETTLE_CYCLES    = 8,
    parameter int DWELL_CYCLES     = 8,
    parameter int TRIM_SETTLE      = 128,
    parameter int INTERVAL_DEFAULT = 4096,
    parameter int RESET_TIMEOUT    = 512,
    parameter int CLOCK_TIMEOUT    = 8192,
    parameter int COARSE_TIMEOUT   = 8192,
    parameter int DESKEW_TIMEOUT   = 2048,
    parameter int FINE_TIMEOUT     = 8192,
    parameter int ALIGN_TIMEOUT    = 1024,
    parameter int REPAIR_TIMEOUT   = 512,
    parameter int SLOT_TIMEOUT     = 1024
) (
    input  logic                 clk1,
    input  logic                 reset,
    input  logic [LANES-1:0]     lane_clk2,
    input  logic [LANES*8-1:0]   lane_bits,
    input  logic [LANES-1:0]     lane_phase,
    output logic [LANES*6-1:0]   deskew_code,
    output logic [5:0]           trim_code,
    output logic                 long_mode,
    output logic [1:0]           peak,
    output logic [7:0]           sideband_out,
    input  logic [3:0]           sideband_in,
    output logic [16*16-1:0]     payload,
    output logic                 payload_valid,
    output logic                 active,
    output logic                 failed,
    input  logic                 reg_write,
    input  logic                 reg_read,
    input  logic [4:0]           reg_address,
    input  logic [31:0]          reg_write_data,
    output logic [31:0]          reg_read_data,
    output logic                 reg_refused
);

    localparam int SPARE = LANES - 1;

    logic [1:0]         reset_pipe;
    logic               die_reset;
    logic               lane_reset;
    logic [1:0][3:0]    sideband_sync;
    logic [1:0][LANES-1:0] phase_sync;

    logic               long_mode_request;
    logic               retrain;
    logic               recentre_enable;
    logic [15:0]        recentre_interval;
    logic [1:0]         peak_long;
    logic [1:0]         peak_short;

    logic               clock_ok;
    logic               clock_restart;
    logic               forwarded_hold;

    logic [LANES*16-1:0] lane_words;
    logic [LANES-1:0]   lane_valid;
    logic [LANES-1:0]   lane_next_valid;
    logic [LANES*6-1:0] bit_delay;
    logic [LANES-1:0]   slip;
    logic [LANES-1:0]   slip_two;
    logic [LANES-1:0]   advance_two;
    logic [LANES*2-1:0] word_delay;
    logic [LANES*8-1:0] lane_errors;
    logic [LANES-1:0]   lane_lock;
    logic [LANES-1:0]   lane_pass;
    logic [LANES-1:0]   lane_marker;

    logic               fixed_phase;
    logic               checker_clear;
    logic               count_enable;
    logic [2:0]         reference_index;
    logic               reference_restart;
    logic [15:0]        following_word;
    logic [15:0]        first_word;
    logic [15:0]        expected;

    logic               search_set_all;
    logic [5:0]         search_set_value;
    logic               search_start;
    logic               search_step;
    logic               search_busy;
    logic [LANES-1:0]   search_found;
    logic               search_use_chosen;
    logic               search_probe_low;
    logic               search_probe_high;
    logic               search_recentre;
    logic [LANES-1:0]   search_low_pass;
    logic               search_hop;
    logic               search_hop_retry;
    logic [3:0]         retry_index;
    logic               search_hop_settle;
    logic               search_hop_undo;
    logic [LANES-1:0]   search_hop_lanes;
    logic [LANES-1:0]   search_hopped;

    logic [3:0]         state_code;
    logic [3:0]         failed_cause;
    logic [3:0]         failed_state;
    logic [LANES-1:0]   dead_lanes;
    logic [LANES-1:0]   trim_flags;
    logic [LANES-1:0]   hop_flags;
    logic               repair_valid;
    logic [3:0]         repair_lane;
    logic               no_spare;
    logic               sequence_payload_valid;
    logic               word_valid;
    logic [SPARE-1:0]   used_valid;
    logic               lanes_valid;
    logic [LANES*16-1:0] repaired_words;

    // die reset released on clk1
    always_ff @(posedge clk1 or posedge reset) begin
        if (reset)
            reset_pipe <= 2'b11;
        else
            reset_pipe <= {reset_pipe[0], 1'b0};
    end

    assign die_reset = reset_pipe[1];

    // The forwarded domain stays in reset while the sequencer holds it, and
    // des8to16 releases it on each lane's own clk2.
    assign lane_reset = reset || forwarded_hold;

    // Sideband and phase levels into clk1. The synchronisers carry no reset,
    // because the die reset is released two clk1 edges after the reset
    // input, and they hold the inputs by then.
    always_ff @(posedge clk1) begin
        sideband_sync <= {sideband_sync[0], sideband_in};
        phase_sync    <= {phase_sync[0], lane_phase};
    end

    clock_detect detector (
        .lane_clk2(lane_clk2[CLOCK_LANE]), .clk1(clk1), .reset(die_reset),
        .restart(clock_restart), .clock_ok(clock_ok)
    );

    // The expected word fans out to every lane's checker, so it is
    // registered: the word after the current index, or word 1 when the
    // sequencer restarts the index on the marker.
    training_pattern reference (
        .index(3'(reference_index + 3'd1)), .word(following_word)
    );

    training_pattern restart_reference (
        .index(3'd1), .word(first_word)
    );

    always_ff @(posedge clk1)
        expected <= reference_restart ? first_word : following_word;

    // lane data paths and checkers
    for (genvar n = 0; n < LANES; n++) begin : lane
        logic [15:0] word;

        des8to16 #(.FIFO_DEPTH(FIFO_DEPTH)) deserializer (
            .clk2(lane_clk2[n]), .d(lane_bits[8*n +: 8]), .clk1(clk1), .reset(lane_reset),
            .slip(slip[n]), .slip_two(slip_two[n]), .advance_two(advance_two[n]),
            .word_delay(word_delay[2*n +: 2]), .bit_delay(bit_delay[6*n +: 6]),
            .word(word), .word_valid(lane_valid[n]), .next_valid(lane_next_valid[n]), .fifo_error()
        );

        prbs_check pattern_check (
            .clk(clk1), .reset(die_reset),
            .word(word), .word_valid(lane_valid[n]),
            .fixed_phase(fixed_phase), .expected(expected),
            .clear(checker_clear), .count_enable(count_enable),
            .errors(lane_errors[8*n +: 8]), .lock(lane_lock[n])
        );

        // seven zeros then a one open the training pattern
        assign lane_marker[n] = lane_valid[n] && (word[7:0] == 8'h80);
        assign lane_pass[n]   = lane_lock[n] && (lane_errors[8*n +: 8] == '0);
        assign lane_words[16*n +: 16] = word;
    end

    deskew_search #(.LANES(LANES)) search (
        .clk(clk1), .reset(die_reset),
        .set_all(search_set_all), .set_value(search_set_value),
        .sweep_start(search_start), .sweep_step(search_step),
        .lane_pass(lane_pass), .lane_phase(phase_sync[1]),
        .busy(search_busy), .lane_found(search_found),
        .use_chosen(search_use_chosen),
        .probe_low(search_probe_low), .probe_high(search_probe_high),
        .recentre(search_recentre), .low_pass(search_low_pass), .high_pass(lane_pass),
        .hop(search_hop), .hop_enable(~dead_lanes), .bit_delay(bit_delay),
        .hop_retry(search_hop_retry), .retry_index(retry_index), .hop_settle(search_hop_settle),
        .hop_undo(search_hop_undo), .hop_lanes(search_hop_lanes),
        .slip_two(slip_two), .advance_two(advance_two), .hopped(search_hopped),
        .code(deskew_code)
    );

    train_seq #(
        .LANES(LANES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .DWELL_CYCLES(DWELL_CYCLES),
        .TRIM_SETTLE_CYCLES(TRIM_SETTLE),
        .RESET_TIMEOUT(RESET_TIMEOUT),
        .CLOCK_TIMEOUT(CLOCK_TIMEOUT),
        .COARSE_TIMEOUT(COARSE_TIMEOUT),
        .DESKEW_TIMEOUT(DESKEW_TIMEOUT),
        .FINE_TIMEOUT(FINE_TIMEOUT),
        .ALIGN_TIMEOUT(ALIGN_TIMEOUT),
        .REPAIR_TIMEOUT(REPAIR_TIMEOUT),
        .SLOT_TIMEOUT(SLOT_TIMEOUT)
    ) sequencer (
        .clk(clk1), .reset(die_reset),
        .long_mode_request(long_mode_request), .retrain(retrain),
        .recentre_enable(recentre_enable), .recentre_interval(recentre_interval),
        .peak_long(peak_long), .peak_short(peak_short), .peak(peak),
        .echo(sideband_sync[1]), .sideband(sideband_out), .long_mode(long_mode),
        .clock_ok(clock_ok), .clock_restart(clock_restart), .forwarded_hold(forwarded_hold),
        .lane_valid(lane_valid), .lane_pass(lane_pass), .lane_marker(lane_marker),
        .fixed_phase(fixed_phase), .checker_clear(checker_clear), .count_enable(count_enable),
        .reference_index(reference_index), .reference_restart(reference_restart),
        .slip(slip), .word_delay(word_delay),
        .search_set_all(search_set_all), .search_set_value(search_set_value),
        .search_start(search_start), .search_step(search_step),
        .search_busy(search_busy), .search_found(search_found),
        .search_use_chosen(search_use_chosen),
        .search_probe_low(search_probe_low), .search_probe_high(search_probe_high),
        .search_recentre(search_recentre), .search_low_pass(search_low_pass),
        .search_hop(search_hop), .search_hop_retry(search_hop_retry), .retry_index(retry_index),
        .search_hop_settle(search_hop_settle), .search_hop_undo(search_hop_undo),
        .search_hop_lanes(search_hop_lanes), .search_hopped(search_hopped),
        .trim_code(trim_code), .state_code(state_code),
        .failed_cause(failed_cause), .failed_state(failed_state),
        .active(active), .failed(failed), .payload_valid(sequence_payload_valid),
        .dead_lanes(dead_lanes), .trim_flags(trim_flags), .hop_flags(hop_flags),
        .repair_valid(repair_valid), .repair_lane(repair_lane), .no_spare(no_spare)
    );

    // Payload is valid in the active state while every used lane's word is
    // valid, the repaired lane's taken from the spare, so the first word
    // that a stopped lane clock cannot deliver is already marked invalid.
    // The lanes' part is registered from their valid bits of the next
    // cycle, which gives the same value one register nearer the payload.
    always_comb begin
        for (int n = 0; n < SPARE; n++)
            used_valid[n] = (repair_valid && repair_lane == 4'(n)) ? lane_next_valid[SPARE] : lane_next_valid[n];
    end

    always_ff @(posedge clk1 or posedge die_reset) begin
        if (die_reset)
            lanes_valid <= 1'b0;
        else
            lanes_valid <= &used_valid;
    end

    assign word_valid = sequence_payload_valid && lanes_valid;

    // payload words are zero while not valid
    lane_repair #(.LANES(LANES), .RECEIVE(1'b1)) repair (
        .clk(clk1), .lanes_in(lane_words), .spare_idle(16'h0000),
        .repair_valid(repair_valid), .repair_lane(repair_lane),
        .enable(word_valid), .lanes_out(repaired_words)
    );

    // The payload leaves through registers at the port, because the clock tree takes
    // about 270 ps of the core's half cycle at ss and leaves no room for gating there.
    // Only these registers of the payload path are reset, so that no output is unknown.
    always_ff @(posedge clk1 or posedge die_reset) begin
        if (die_reset) begin
            payload       <= '0;
            payload_valid <= 1'b0;
        end else begin
            payload       <= repaired_words[16*16-1:0];
            payload_valid <= word_valid;
        end
    end

    slice_regs #(.LANES(LANES), .INTERVAL_DEFAULT(INTERVAL_DEFAULT)) registers (
        .clk(clk1), .reset(die_reset),
        .reg_write(reg_write), .reg_read(reg_read), .reg_address(reg_address),
        .reg_write_data(reg_write_data), .reg_read_data(reg_read_data), .reg_refused(reg_refused),
        .long_mode_request(long_mode_request), .retrain(retrain),
        .recentre_enable(recentre_enable), .recentre_interval(recentre_interval),
        .peak_long(peak_long), .peak_short(peak_short),
        .state_code(state_code), .failed_cause(failed_cause), .failed_state(failed_state),
        .active(active), .failed(failed), .payload_valid(payload_valid),
        .repair_valid(repair_valid), .repair_lane(repair_lane), .no_spare(no_spare),
        .trim_code(trim_code), .dead_lanes(dead_lanes), .trim_flags(trim_flags), .hop_flags(hop_flags),
        .deskew_code(deskew_code), .lane_errors(lane_errors)
    );

endmodule
