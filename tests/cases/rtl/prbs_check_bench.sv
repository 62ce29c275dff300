`timescale 1ps / 1ps

module prbs_check_bench;

    logic        clk = 1'b0;
    logic        reset = 1'b1;
    logic [15:0] sent;
    logic [15:0] reference_word;
    logic [15:0] word;
    logic [15:0] flip = '0;
    logic        zeros = 1'b0;
    logic        late = 1'b0;
    logic        valid = 1'b1;
    logic        fixed_phase = 1'b0;
    logic        clear = 1'b0;
    logic        count_enable = 1'b0;
    logic [7:0]  errors;
    logic        lock;
    logic [15:0] previous_sent;

    prbs_gen #(.WIDTH(16)) source (.clk(clk), .reset(reset), .word(sent));
    prbs_gen #(.WIDTH(16)) reference (.clk(clk), .reset(reset), .word(reference_word));

    // a word late when asked, to show that the fixed check sees the phase
    always @(posedge clk)
        previous_sent <= sent;

    // an invalid word is unknown, as an unwritten FIFO entry is
    assign word = !valid ? 16'hxxxx : zeros ? 16'h0000 : ((late ? previous_sent : sent) ^ flip);

    prbs_check check (
        .clk(clk), .reset(reset), .word(word), .word_valid(valid),
        .fixed_phase(fixed_phase), .expected(reference_word),
        .clear(clear), .count_enable(count_enable), .errors(errors), .lock(lock)
    );

    always #500 clk = ~clk;

    task automatic open_window();
        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        count_enable = 1'b1;
    endtask

    task automatic window(input int words);
        open_window();
        repeat (words) @(negedge clk);
        count_enable = 1'b0;
    endtask

    task automatic flip_one(input int position);
        @(negedge clk) flip = 16'(1) << position;
        @(negedge clk) flip = '0;
    endtask

    initial begin
        #1700 reset = 1'b0;
        repeat (4) @(negedge clk);

        // self-synchronising, clean
        window(200);
        $display("self_clean_errors = %0d", errors);
        $display("self_clean_lock = %0d", lock);

        // a flip at bit 2 spoils its own word, at bit 12 the next word too
        open_window();
        flip_one(2);
        repeat (20) @(negedge clk);
        count_enable = 1'b0;
        $display("self_flip_bit2_errors = %0d", errors);
        open_window();
        flip_one(12);
        repeat (20) @(negedge clk);
        count_enable = 1'b0;
        $display("self_flip_bit12_errors = %0d", errors);

        // a word late still passes the self-synchronising check
        late = 1'b1;
        repeat (4) @(negedge clk);
        window(50);
        $display("self_late_errors = %0d", errors);

        // fixed phase: late by a word fails on every word
        fixed_phase = 1'b1;
        window(50);
        $display("fixed_late_errors = %0d", errors);
        $display("fixed_late_lock = %0d", lock);

        // fixed phase in step, one flip counts once wherever it sits
        late = 1'b0;
        repeat (4) @(negedge clk);
        window(50);
        $display("fixed_clean_errors = %0d", errors);
        open_window();
        flip_one(12);
        repeat (20) @(negedge clk);
        count_enable = 1'b0;
        $display("fixed_flip_bit12_errors = %0d", errors);

        // Five invalid words, then the stream goes on five words later. The
        // first word after the gap is not checked against the stale history,
        // and a flip in it is still found from bit 7 up.
        fixed_phase = 1'b0;
        repeat (2) @(negedge clk);
        open_window();
        repeat (10) @(negedge clk);
        valid = 1'b0;
        repeat (5) @(negedge clk);
        valid = 1'b1;
        repeat (20) @(negedge clk);
        count_enable = 1'b0;
        $display("gap_errors = %0d", errors);
        $display("gap_lock = %0d", lock);
        open_window();
        @(negedge clk) valid = 1'b0;
        repeat (5) @(negedge clk);
        valid = 1'b1;
        flip = 16'(1) << 2;
        @(negedge clk) flip = '0;
        repeat (20) @(negedge clk);
        count_enable = 1'b0;
        $display("gap_flip_errors = %0d", errors);

        // a silent lane never locks
        fixed_phase = 1'b0;
        zeros = 1'b1;
        window(30);
        $display("zeros_errors = %0d", errors);
        $display("zeros_lock = %0d", lock);

        // lock needs four clean words after a clear
        zeros = 1'b0;
        repeat (2) @(negedge clk);
        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        repeat (3) @(negedge clk);
        $display("lock_after_3 = %0d", lock);
        @(negedge clk);
        $display("lock_after_4 = %0d", lock);

        // the count saturates
        zeros = 1'b1;
        window(300);
        $display("saturated_errors = %0d", errors);
        $finish;
    end

endmodule
