`timescale 1ps / 1ps

module tx_logic #(
    parameter int LANES = 17
) (
    input  logic                 clk1,
    input  logic                 clk2,
    input  logic                 reset,
    input  logic [16*16-1:0]     payload,
    input  logic [7:0]           sideband_in,
    output logic [3:0]           sideband_out,
    output logic [LANES*8-1:0]   lane_bits,
    output logic                 long_mode
);

    localparam int SPARE = LANES - 1;

    logic [1:0]  word_reset_pipe;
    logic        word_reset;

    logic [1:0][7:0] sideband_sync;
    logic [7:0]  sideband_last;
    logic [1:0]  held_cycles;
    logic [1:0]  pattern;
    logic        repair_valid;
    logic [3:0]  repair_lane;

    logic [15:0] prbs_word;
    logic [2:0]  pattern_index;
    logic [15:0] training_word;
    logic [15:0] step_word;

    logic [LANES*16-1:0] chosen_words;
    logic [LANES*16-1:0] lane_words;

    // The reset is released on a clk1 edge, which is also a clk2 edge, so
    // it serves the serializers' clk2 side as well.
    always_ff @(posedge clk1 or posedge reset) begin
        if (reset)
            word_reset_pipe <= 2'b11;
        else
            word_reset_pipe <= {word_reset_pipe[0], 1'b0};
    end

    assign word_reset = word_reset_pipe[1];

    // Sideband bits cross one by one, so a value is taken only after it has
    // held for two cycles behind the synchroniser.
    always_ff @(posedge clk1 or posedge word_reset) begin
        if (word_reset) begin
            sideband_sync <= '0;
            sideband_last <= '0;
            held_cycles   <= '0;
            long_mode     <= 1'b0;
            pattern       <= '0;
            repair_valid  <= 1'b0;
            repair_lane   <= '0;
            sideband_out  <= '0;
        end else begin
            sideband_sync <= {sideband_sync[0], sideband_in};
            sideband_last <= sideband_sync[1];
            if (sideband_sync[1] != sideband_last)
                held_cycles <= '0;
            else if (held_cycles != 2'd2)
                held_cycles <= held_cycles + 1'b1;

            if (held_cycles == 2'd2) begin
                long_mode    <= sideband_last[7];
                pattern      <= sideband_last[6:5];
                repair_valid <= sideband_last[4];
                repair_lane  <= sideband_last[3:0];
            end
            sideband_out <= {long_mode, pattern, repair_valid};
        end
    end

    // patterns in step on every lane
    prbs_gen #(.WIDTH(16)) prbs (
        .clk(clk1), .reset(word_reset), .word(prbs_word)
    );

    always_ff @(posedge clk1 or posedge word_reset) begin
        if (word_reset)
            pattern_index <= '0;
        else
            pattern_index <= pattern_index + 1'b1;
    end

    training_pattern training (
        .index(pattern_index), .word(training_word)
    );

    assign step_word = (pattern == 2'd2) ? training_word : prbs_word;

    always_comb begin
        for (int n = 0; n < LANES; n++) begin
            if (pattern == 2'd0 && n < SPARE)
                chosen_words[16*n +: 16] = payload[16*n +: 16];
            else
                chosen_words[16*n +: 16] = step_word;
        end
    end

    // the spare follows the repaired lane only with payload
    lane_repair #(.LANES(LANES), .RECEIVE(1'b0)) repair (
        .clk(clk1), .lanes_in(chosen_words),
        .spare_idle(chosen_words[16*SPARE +: 16]),
        .repair_valid(repair_valid && pattern == 2'd0),
        .repair_lane(repair_lane),
        .enable(1'b1),
        .lanes_out(lane_words)
    );

    for (genvar n = 0; n < LANES; n++) begin : lane
        ser16to8 serializer (
            .clk1(clk1), .clk2(clk2), .reset(word_reset),
            .word(lane_words[16*n +: 16]), .d(lane_bits[8*n +: 8])
        );
    end

endmodule
