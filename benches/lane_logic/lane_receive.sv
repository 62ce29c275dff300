`timescale 1ps / 10fs

module lane_receive;

    logic        clk1 = 1'b0;
    logic        clk2 = 1'b0;
    logic        reset = 1'b0;
    logic [7:0]  d = '0;
    logic [7:0]  unstable = '0;
    logic [7:0]  counted = '0;
    logic [15:0] word;
    logic [15:0] unstable_word;
    logic [15:0] counted_word;
    logic        word_valid;
    logic        fifo_error;

    des8to16 data_path (
        .clk2(clk2), .d(d), .clk1(clk1), .reset(reset),
        .slip(1'b0), .slip_two(1'b0), .advance_two(1'b0), .word_delay(2'd0), .bit_delay(),
        .word(word), .word_valid(word_valid), .fifo_error(fifo_error)
    );

    // Two copies of des8to16 carry each bit's stability and window flags through the
    // same pipeline, so that every word out of the FIFO has its flags beside it.
    des8to16 unstable_path (
        .clk2(clk2), .d(unstable), .clk1(clk1), .reset(reset),
        .slip(1'b0), .slip_two(1'b0), .advance_two(1'b0), .word_delay(2'd0), .bit_delay(),
        .word(unstable_word), .word_valid(), .fifo_error()
    );

    des8to16 counted_path (
        .clk2(clk2), .d(counted), .clk1(clk1), .reset(reset),
        .slip(1'b0), .slip_two(1'b0), .advance_two(1'b0), .word_delay(2'd0), .bit_delay(),
        .word(counted_word), .word_valid(), .fifo_error()
    );

    // run settings
    real   clock_phase;
    real   reset_end;
    real   drain;
    string group_name;
    string word_name;
    int    group_file;
    int    word_file;
    real   edge_time;
    int    fields;
    int    groups = 0;

    initial begin
        if (!$value$plusargs("clock_phase:%f", clock_phase))
            $fatal(1, "+clock_phase is not given");
        if (!$value$plusargs("reset_end:%f", reset_end))
            $fatal(1, "+reset_end is not given");
        if (!$value$plusargs("drain:%f", drain))
            $fatal(1, "+drain is not given");
        if (!$value$plusargs("groups:%s", group_name) || !$value$plusargs("words:%s", word_name))
            $fatal(1, "+groups and +words are not given");
        group_file = $fopen(group_name, "r");
        word_file = $fopen(word_name, "w");
        if (group_file == 0 || word_file == 0)
            $fatal(1, "cannot open the group or word file");

        // receiving die's own word clock
        // an asserted edge at time zero, as the asynchronous resets expect
        reset = 1'b1;
        fork
            begin
                #(clock_phase);
                forever begin
                    clk1 = 1'b1;
                    #500 clk1 = 1'b0;
                    #500;
                end
            end
            #(reset_end) reset = 1'b0;
        join_none

        // Each group goes onto d just after the last edge, and clk2 falls halfway to its
        // own edge, so that a short period in the lane's start-up is passed on as it came.
        while (!$feof(group_file)) begin
            fields = $fscanf(group_file, "%f %b %b %b\n", edge_time, d, unstable, counted);
            if (fields != 4)
                $fatal(1, "%s: group %0d is not `time data unstable counted`", group_name, groups + 1);
            if (edge_time <= $realtime)
                $fatal(1, "%s: edge at %.2f ps does not follow the last one", group_name, edge_time);
            #((edge_time - $realtime) / 2) clk2 = 1'b0;
            #(edge_time - $realtime) clk2 = 1'b1;
            groups++;
        end
        if (groups == 0)
            $fatal(1, "%s holds no groups", group_name);

        #(drain);
        $fclose(word_file);
        $finish;
    end

    // words leaving the FIFO, bit 0 first, with their flags
    always @(posedge clk1) begin
        if (word_valid) begin
            $fwrite(word_file, "%.2f ", $realtime);
            for (int i = 0; i < 16; i++)
                $fwrite(word_file, "%b", word[i]);
            $fwrite(word_file, " ");
            for (int i = 0; i < 16; i++)
                $fwrite(word_file, "%b", unstable_word[i]);
            $fwrite(word_file, " ");
            for (int i = 0; i < 16; i++)
                $fwrite(word_file, "%b", counted_word[i]);
            $fwrite(word_file, " %b\n", fifo_error);
        end
    end

endmodule
