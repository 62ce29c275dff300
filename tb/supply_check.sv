`timescale 1ps / 10fs

module supply_check;

    localparam int LANES = 17;
    localparam int PULSE_EDGE = 808;
    localparam int FIRST_PROBE = PULSE_EDGE - 4;
    localparam int PROBES = 16;

    logic clk2 = 1'b0;
    logic [LANES*8-1:0] sent_bits = '0;
    logic [LANES-1:0] lane_clk2;
    logic [LANES-1:0] lane_phase;
    logic [LANES*8-1:0] lane_bits;
    integer pattern;
    integer pulse_lanes;
    logic long_mode;
    integer base;
    logic [6:0] prbs = 7'h7f;

    always #250 clk2 = ~clk2;

    link_model link (
        .tx_clk2(clk2), .tx_lane_bits(sent_bits), .tx_long_mode(long_mode), .deskew_code('0), .trim_code(6'd20),
        .rx_long_mode(1'b1), .lane_clk2(lane_clk2), .lane_bits(lane_bits), .lane_phase(lane_phase)
    );

    // pattern 0: every lane at zero but for a one on the first pulse_lanes lanes at PULSE_EDGE
    // pattern 1: PRBS7 in step on every lane; pattern 2: the same with lane 0 inverted
    // the group set at a rising clk2 edge is taken at the falling one and leaves from sending edge first,
    // numbered as the link numbers it
    always @(posedge clk2) begin
        logic [7:0] group;
        integer first;
        first = 8 * (int'($floor(($realtime + 250.0) / (8.0 * link.ui_ps))) + 1);
        for (int i = 0; i < 8; i++) begin
            group[i] = prbs[6] ^ prbs[5];
            prbs = {prbs[5:0], group[i]};
        end
        for (int lane = 0; lane < LANES; lane++) begin
            if (pattern == 0)
                sent_bits[lane * 8 +: 8] = lane < pulse_lanes && first == PULSE_EDGE ? 8'h01 : 8'h00;
            else
                sent_bits[lane * 8 +: 8] = pattern == 2 && lane == 0 ? ~group : group;
        end
    end

    initial begin
        if (!$value$plusargs("pattern=%d", pattern))
            pattern = 0;
        if (!$value$plusargs("lanes=%d", pulse_lanes))
            pulse_lanes = LANES;
        long_mode = !$test$plusargs("short");
        #60000;
        $write("result rail %0d", PROBES * link.phases);
        for (int at = FIRST_PROBE; at < FIRST_PROBE + PROBES; at++)
            for (int step = 0; step < link.phases; step++)
                $write(" %g", link.rail_value(at, step));
        $display("");
        $display("result rail_pp 1 %g", link.rail_max - link.rail_min);
        // a lane's group of eight at step 9, as the lanes take it
        base = link.rail_group(PULSE_EDGE - 3, 9);
        $write("result group 8");
        for (int i = 0; i < 8; i++)
            $write(" %g", link.group_rail[base + i]);
        $display("");
        $display("result measured 1 %0d", link.rail_measured);
        $display("result end 1 1");
        $finish;
    end

endmodule
