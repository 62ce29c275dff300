`timescale 1ps / 10fs

module hop_check;

    localparam int LANES = 17;
    localparam int HIGH_CODE = 60;
    localparam int LOW_CODE = 4;

    logic clk1 = 1'b0;
    logic clk2 = 1'b0;
    logic reset = 1'b1;
    logic [15:0] word;
    logic [LANES*8-1:0] sent_bits;
    logic [LANES*6-1:0] codes;
    logic [LANES-1:0] lane_clk2;
    logic [LANES-1:0] lane_phase;
    logic [LANES*8-1:0] lane_bits;
    integer counted;

    always #500 clk1 = ~clk1;
    always #250 clk2 = ~clk2;

    // PRBS7 in step on every lane
    prbs_gen source (.clk(clk1), .reset(reset), .word(word));

    for (genvar n = 0; n < LANES; n++) begin : lanes
        ser16to8 serializer (.clk1(clk1), .clk2(clk2), .reset(reset), .word(word), .d(sent_bits[8*n +: 8]));
    end

    link_model link (
        .tx_clk2(clk2), .tx_lane_bits(sent_bits), .tx_long_mode(1'b1), .deskew_code(codes), .trim_code(6'd18),
        .rx_long_mode(1'b1), .lane_clk2(lane_clk2), .lane_bits(lane_bits), .lane_phase(lane_phase)
    );

    // PRBS7 recurrence errors of lane 0's sampled bits over 100 ns at each step
    task automatic hold(input string name);
        counted = link.check_errors[0];
        #100000;
        $display("result %s 1 %0d", name, link.check_errors[0] - counted);
    endtask

    initial begin
        codes = {LANES{6'(HIGH_CODE)}};
        #20000 reset = 1'b0;
        #40000;
        hold("steady_errors");
        codes = {LANES{6'(LOW_CODE)}};
        hold("down_errors");
        $display("result down_merged 1 %0d", link.merged_edges[0]);
        codes = {LANES{6'(HIGH_CODE)}};
        hold("up_errors");
        $display("result up_merged 1 %0d", link.merged_edges[0]);
        $display("result end 1 1");
        $finish;
    end

endmodule
