`timescale 1ps / 1ps

module lane_rx (
    input  logic [10:0] inputs,
    output logic [1:0]  status
);

    logic [7:0]  d;
    logic        clk2;
    logic        clk1;
    logic        reset;
    logic [15:0] word;
    logic        word_valid;
    logic        fifo_error;

    assign {d, clk2, clk1, reset} = inputs;
    assign status = {word_valid, fifo_error};

    des8to16 deserializer (
        .clk2(clk2), .d(d), .clk1(clk1), .reset(reset),
        .slip(1'b0), .slip_two(1'b0), .advance_two(1'b0), .word_delay(2'd0), .bit_delay(),
        .word(word), .word_valid(word_valid), .fifo_error(fifo_error)
    );

    // word log, one line a word leaving des8to16: time in ps, then bit 0 first
    string word_file;
    int    log_file;

    initial begin
        if (!$value$plusargs("rx_words:%s", word_file))
            word_file = "rx_words.txt";
        log_file = $fopen(word_file, "w");
        if (log_file == 0)
            $fatal(1, "cannot open %s", word_file);
    end

    always @(posedge clk1) begin
        if (word_valid) begin
            $fwrite(log_file, "%0d ", $time);
            for (int i = 0; i < 16; i++)
                $fwrite(log_file, "%b", word[i]);
            $fwrite(log_file, "\n");
            $fflush(log_file);
        end
    end

endmodule
