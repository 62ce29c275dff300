`timescale 1ps / 1ps

module ser16to8 (
    input  logic        clk1,
    input  logic        clk2,
    input  logic        reset,
    input  logic [15:0] word,
    output logic [7:0]  d
);

    logic [15:0] word_hold;
    logic        word_toggle;
    logic        toggle_sampled;
    logic        toggle_seen;
    logic [7:0]  upper;
    logic [7:0]  group;
    logic        output_reset;

    // word clock side
    always_ff @(posedge clk1 or posedge reset) begin
        if (reset) begin
            word_hold   <= '0;
            word_toggle <= 1'b0;
        end else begin
            word_hold   <= word;
            word_toggle <= ~word_toggle;
        end
    end

    // clk1 and clk2 come from one source with their rising edges together, so
    // the toggle is taken on clk2's next rising edge as a timed path, and the
    // word one clk2 cycle later. A falling-edge sample left half a cycle, which
    // the clock tree's inverter on that edge did not leave at the slow corner.
    always_ff @(posedge clk2 or posedge reset) begin
        if (reset)
            toggle_sampled <= 1'b0;
        else
            toggle_sampled <= word_toggle;
    end

    // lower half first, then upper half
    always_ff @(posedge clk2 or posedge reset) begin
        if (reset) begin
            toggle_seen <= 1'b0;
            upper       <= '0;
            group       <= '0;
        end else begin
            toggle_seen <= toggle_sampled;
            if (toggle_sampled != toggle_seen) begin
                group <= word_hold[7:0];
                upper <= word_hold[15:8];
            end else begin
                group <= upper;
            end
        end
    end

    // mux8to2 latches its inputs on clk2's falling edge. The logic's clock tree and output
    // stage take 150 to 310 ps, more than the half cycle after a rising edge, so the group
    // leaves on the falling edge and arrives in the middle of the following cycle.
    always_ff @(negedge clk2 or posedge output_reset) begin
        if (output_reset)
            d <= '0;
        else
            d <= group;
    end

    // The reset is released on clk1, half a cycle before the next falling edge, so one
    // flip-flop releases the output register and leaves its eight bits a whole cycle.
    always_ff @(negedge clk2 or posedge reset) begin
        if (reset)
            output_reset <= 1'b1;
        else
            output_reset <= 1'b0;
    end

endmodule
