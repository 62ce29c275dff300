`timescale 1ps / 1ps

module lane_repair_bench;

    localparam int LANES = 17;

    logic                clk = 1'b0;
    logic [LANES*16-1:0] lanes_in;
    logic                repair_valid = 1'b0;
    logic [3:0]          repair_lane = '0;
    logic                enable = 1'b0;
    logic [LANES*16-1:0] received;
    logic [LANES*16-1:0] sent;

    lane_repair #(.LANES(LANES), .RECEIVE(1'b1)) receive (
        .clk(clk), .lanes_in(lanes_in), .spare_idle(16'h0000), .repair_valid(repair_valid), .repair_lane(repair_lane),
        .enable(enable), .lanes_out(received)
    );

    lane_repair #(.LANES(LANES), .RECEIVE(1'b0)) send (
        .clk(clk), .lanes_in(lanes_in), .spare_idle(16'h5a5a), .repair_valid(repair_valid), .repair_lane(repair_lane),
        .enable(1'b1), .lanes_out(sent)
    );

    // lanes whose word differs from the expected one
    function automatic int wrong(input logic [LANES*16-1:0] value, input logic [LANES*16-1:0] expected);
        int count;
        count = 0;
        for (int n = 0; n < LANES; n++)
            if (value[16*n +: 16] !== expected[16*n +: 16])
                count++;
        return count;
    endfunction

    logic [LANES*16-1:0] expected;

    always #500 clk = ~clk;

    initial begin
        // every lane its own word: 16'h1100 + lane
        for (int n = 0; n < LANES; n++)
            lanes_in[16*n +: 16] = 16'h1100 + 16'(n);

        @(negedge clk) $display("gated_nonzero = %0d", wrong(received, '0));

        enable = 1'b1;
        #1 $display("plain_wrong = %0d", wrong(received, lanes_in));

        // the receiving die's choice follows the repair a cycle later
        repair_valid = 1'b1;
        repair_lane = 4'd5;
        expected = lanes_in;
        expected[16*5 +: 16] = lanes_in[16*16 +: 16];
        @(negedge clk) $display("repaired_wrong = %0d", wrong(received, expected));
        $display("repaired_lane_word = %0d", received[16*5 +: 16]);

        enable = 1'b0;
        #1 $display("repaired_gated_nonzero = %0d", wrong(received, '0));

        // the sending die puts lane 5 onto the spare, or its idle word without a repair
        expected = lanes_in;
        expected[16*16 +: 16] = lanes_in[16*5 +: 16];
        #1 $display("send_wrong = %0d", wrong(sent, expected));
        repair_valid = 1'b0;
        expected[16*16 +: 16] = 16'h5a5a;
        #1 $display("send_idle_wrong = %0d", wrong(sent, expected));
        $finish;
    end

endmodule
