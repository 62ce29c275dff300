`timescale 1ps / 10fs

module lane_transmit;

    logic        clk1 = 1'b0;
    logic        clk2 = 1'b0;
    logic        reset = 1'b0;
    logic [15:0] word;
    logic [7:0]  d;

    prbs_gen source (
        .clk(clk1), .reset(reset), .word(word)
    );

    ser16to8 serializer (
        .clk1(clk1), .clk2(clk2), .reset(reset), .word(word), .d(d)
    );

    // run settings, then the sending die's clocks, rising together at the
    // crossings of the bench's own sources
    real   clock_delay;
    real   reset_end;
    real   stop;
    string word_name;
    string group_name;
    int    word_file;
    int    group_file;

    initial begin
        if (!$value$plusargs("clock_delay:%f", clock_delay))
            $fatal(1, "+clock_delay is not given");
        if (!$value$plusargs("reset_end:%f", reset_end))
            $fatal(1, "+reset_end is not given");
        if (!$value$plusargs("stop:%f", stop))
            $fatal(1, "+stop is not given");
        if (!$value$plusargs("words:%s", word_name) || !$value$plusargs("groups:%s", group_name))
            $fatal(1, "+words and +groups are not given");
        word_file = $fopen(word_name, "w");
        group_file = $fopen(group_name, "w");
        if (word_file == 0 || group_file == 0)
            $fatal(1, "cannot open the word or group file");

        // an asserted edge at time zero, as the asynchronous resets expect
        reset = 1'b1;
        fork
            begin
                #(clock_delay);
                forever begin
                    clk2 = 1'b1;
                    #250 clk2 = 1'b0;
                    #250;
                end
            end
            begin
                #(clock_delay);
                forever begin
                    clk1 = 1'b1;
                    #500 clk1 = 1'b0;
                    #500;
                end
            end
            #(reset_end) reset = 1'b0;
        join_none

        #(stop);
        $fclose(word_file);
        $fclose(group_file);
        $finish;
    end

    // Every word that prbs_gen offers at a clk1 edge is logged, bit 0 first, those
    // under reset as well, because they go out as zeros and the receiver sees them.
    always @(posedge clk1) begin
        $fwrite(word_file, "%.2f ", $realtime);
        for (int i = 0; i < 16; i++)
            $fwrite(word_file, "%b", word[i]);
        $fwrite(word_file, "\n");
    end

    // The group that ser16to8 launched on the falling edge before, logged at the rising
    // edge. Its bits reach mux8to2 from there, 250 ps after their launch, as the logic's
    // clock tree and output stage would deliver them, and are latched at the next falling edge.
    always @(posedge clk2) begin
        #1;
        $fwrite(group_file, "%.2f ", $realtime - 1);
        for (int i = 0; i < 8; i++)
            $fwrite(group_file, "%b", d[i]);
        $fwrite(group_file, "\n");
    end

endmodule
