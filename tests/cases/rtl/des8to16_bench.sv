`timescale 1ps / 1ps

module des8to16_bench;

    localparam int BITS = 20000;

    logic        clk1 = 1'b0;
    logic        clk2 = 1'b0;
    logic        reset = 1'b1;
    logic [7:0]  d = '0;
    logic        slip = 1'b0;
    logic        slip_two = 1'b0;
    logic        advance_two = 1'b0;
    logic [1:0]  word_delay = '0;
    logic [5:0]  bit_delay;
    logic [15:0] word;
    logic        word_valid;
    logic        fifo_error;

    des8to16 deserializer (
        .clk2(clk2), .d(d), .clk1(clk1), .reset(reset),
        .slip(slip), .slip_two(slip_two), .advance_two(advance_two),
        .word_delay(word_delay), .bit_delay(bit_delay),
        .word(word), .word_valid(word_valid), .fifo_error(fifo_error)
    );

    // PRBS7 on the wire, bit k sent at index k
    logic sent [BITS];
    initial begin
        logic [6:0] state;
        state = 7'h7f;
        for (int k = 0; k < BITS; k++) begin
            sent[k] = state[6] ^ state[5];
            state   = {state[5:0], sent[k]};
        end
    end

    // the lane's clk2 at its own phase; while stopped it holds low and the stream waits
    int group = 0;
    logic stopped = 1'b0;
    initial begin
        #137;
        forever begin
            #250;
            if (!stopped) begin
                clk2 = 1'b1;
                for (int i = 0; i < 8; i++)
                    d[i] = sent[8 * group + i];
                group++;
            end
            #250 clk2 = 1'b0;
        end
    end

    always #500 clk1 = ~clk1;

    // each word's place in the stream, found near the last one
    int offset = -1;
    int moved = 0;
    int unmatched = 0;
    int words = 0;
    int stopped_from = 0;
    always @(posedge clk1) begin
        if (word_valid) begin
            int found;
            found = -1;
            for (int o = 0; o < BITS - 16 && found < 0; o++) begin
                if (offset >= 0 && (o < offset + 16 - 40 || o > offset + 16 + 40))
                    continue;
                begin
                    logic match;
                    match = 1'b1;
                    for (int i = 0; i < 16; i++)
                        if (word[i] !== sent[o + i])
                            match = 1'b0;
                    if (match)
                        found = o;
                end
            end
            if (found < 0) begin
                unmatched++;
                if (offset >= 0)
                    offset = offset + 16;
            end else begin
                if (offset >= 0)
                    moved = moved + (found - offset - 16);
                offset = found;
            end
            words++;
        end
    end

    task automatic settle();
        repeat (12) @(negedge clk1);
    endtask

    task automatic measure(input string name);
        settle();
        $display("%s = %0d", name, moved);
        moved = 0;
    endtask

    initial begin
        #3300 reset = 1'b0;
        repeat (30) @(negedge clk1);
        moved = 0;
        unmatched = 0;
        $display("start_bit_delay = %0d", bit_delay);

        @(negedge clk1) slip = 1'b1;
        @(negedge clk1) slip = 1'b0;
        measure("slip_moved");

        @(negedge clk1) slip_two = 1'b1;
        @(negedge clk1) slip_two = 1'b0;
        measure("slip_two_moved");
        $display("bit_delay_after_slips = %0d", bit_delay);

        @(negedge clk1) advance_two = 1'b1;
        @(negedge clk1) advance_two = 1'b0;
        measure("advance_two_moved");
        $display("unmatched_within_a_word = %0d", unmatched);

        // across a word boundary of the delay, 1 to 17 bits
        repeat (8) begin
            @(negedge clk1) slip_two = 1'b1;
            @(negedge clk1) slip_two = 1'b0;
            settle();
        end
        measure("crossing_moved");
        $display("crossing_bit_delay = %0d", bit_delay);

        word_delay = 2'd1;
        measure("word_delay_moved");
        $display("word_delay_bit_delay = %0d", bit_delay);

        // the largest delay, three words behind the window
        word_delay = 2'd2;
        measure("longest_delay_moved");
        $display("longest_delay_bit_delay = %0d", bit_delay);
        $display("unmatched = %0d", unmatched);
        $display("fifo_error = %0d", fifo_error);

        // A stopped lane clock: only the words already written leave valid,
        // and every one of them is a word of the stream.
        @(negedge clk1) stopped = 1'b1;
        stopped_from = words;
        repeat (20) @(negedge clk1);
        $display("stopped_words = %0d", words - stopped_from);
        $display("stopped_unmatched = %0d", unmatched);
        $display("stopped_fifo_error = %0d", fifo_error);
        $display("stopped_valid = %0d", word_valid);

        // reading starts again once the FIFO holds its start level
        stopped = 1'b0;
        stopped_from = words;
        repeat (30) @(negedge clk1);
        $display("restarted_words = %0d", words - stopped_from);
        $display("restarted_unmatched = %0d", unmatched);
        $display("words = %0d", words);
        $finish;
    end

endmodule
