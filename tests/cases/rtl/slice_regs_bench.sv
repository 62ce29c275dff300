`timescale 1ps / 1ps

module slice_regs_bench;

    localparam int LANES = 17;

    logic               clk = 1'b0;
    logic               reset = 1'b1;
    logic               reg_write = 1'b0;
    logic               reg_read = 1'b0;
    logic [4:0]         reg_address = '0;
    logic [31:0]        reg_write_data = '0;
    logic [31:0]        reg_read_data;
    logic               reg_refused;
    logic               long_mode_request;
    logic               retrain;
    logic               recentre_enable;
    logic [15:0]        recentre_interval;
    logic [1:0]         peak_long;
    logic [1:0]         peak_short;
    logic [31:0]        other_read_data;
    logic [1:0]         other_peak_long;
    logic [1:0]         other_peak_short;
    logic [LANES*6-1:0] deskew_code;
    logic [LANES*8-1:0] lane_errors;
    int                 refused_pulses = 0;
    int                 retrain_pulses = 0;

    // every lane's code is its number plus 40, every error count its number plus 100
    always_comb begin
        for (int n = 0; n < LANES; n++) begin
            deskew_code[6*n +: 6] = 6'(n + 40);
            lane_errors[8*n +: 8] = 8'(n + 100);
        end
    end

    slice_regs #(.LANES(LANES)) registers (
        .clk(clk), .reset(reset),
        .reg_write(reg_write), .reg_read(reg_read), .reg_address(reg_address),
        .reg_write_data(reg_write_data), .reg_read_data(reg_read_data), .reg_refused(reg_refused),
        .long_mode_request(long_mode_request), .retrain(retrain),
        .recentre_enable(recentre_enable), .recentre_interval(recentre_interval),
        .peak_long(peak_long), .peak_short(peak_short),
        .state_code(4'd7), .failed_cause(4'd5), .failed_state(4'd3),
        .active(1'b1), .failed(1'b0), .payload_valid(1'b1),
        .repair_valid(1'b1), .repair_lane(4'd9), .no_spare(1'b0),
        .trim_code(6'd23), .dead_lanes(17'h00200), .trim_flags(17'h10001), .hop_flags(17'h00040),
        .deskew_code(deskew_code), .lane_errors(lane_errors)
    );

    // unequal reset codes other than the committed ones, so that swapped fields show
    slice_regs #(.LANES(LANES), .PEAK_LONG_RESET(1), .PEAK_SHORT_RESET(3)) other (
        .clk(clk), .reset(reset),
        .reg_write(1'b0), .reg_read(reg_read), .reg_address(reg_address),
        .reg_write_data(32'd0), .reg_read_data(other_read_data), .reg_refused(),
        .long_mode_request(), .retrain(), .recentre_enable(), .recentre_interval(),
        .peak_long(other_peak_long), .peak_short(other_peak_short),
        .state_code(4'd0), .failed_cause(4'd0), .failed_state(4'd0),
        .active(1'b0), .failed(1'b0), .payload_valid(1'b0),
        .repair_valid(1'b0), .repair_lane(4'd0), .no_spare(1'b0),
        .trim_code(6'd0), .dead_lanes('0), .trim_flags('0), .hop_flags('0),
        .deskew_code(deskew_code), .lane_errors(lane_errors)
    );

    always #500 clk = ~clk;

    always @(posedge clk) begin
        if (reg_refused)
            refused_pulses <= refused_pulses + 1;
        if (retrain)
            retrain_pulses <= retrain_pulses + 1;
    end

    task automatic write(input logic [4:0] address, input logic [31:0] value);
        @(negedge clk);
        reg_address    = address;
        reg_write_data = value;
        reg_write      = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        // the write is registered at the port, so it lands and its refusal pulses a cycle later
        repeat (2) @(negedge clk);
    endtask

    task automatic read(input logic [4:0] address, output logic [31:0] value);
        @(negedge clk);
        reg_address = address;
        reg_read    = 1'b1;
        @(negedge clk);
        reg_read = 1'b0;
        value    = reg_read_data;
    endtask

    task automatic show(input string name, input logic [4:0] address);
        logic [31:0] value;
        read(address, value);
        $display("%s = %0d", name, value);
    endtask

    initial begin
        #1700 reset = 1'b0;
        repeat (2) @(negedge clk);
        show("mode_reset", 5'h00);
        show("interval_reset", 5'h02);
        show("control_reset", 5'h01);
        show("peak_reset", 5'h0d);
        $display("peak_reset_fields = %0d", {peak_long, peak_short});
        $display("other_peak_reset = %0d", other_read_data);
        $display("other_peak_reset_fields = %0d", {other_peak_long, other_peak_short});

        // accepted writes
        write(5'h00, 32'd1);
        $display("mode_request = %0d", long_mode_request);
        show("mode_read", 5'h00);
        write(5'h02, 32'd64);
        show("interval_64", 5'h02);
        $display("refused_after_good = %0d", refused_pulses);

        // refused writes leave the fields alone
        write(5'h00, 32'd2);
        $display("mode_after_refused = %0d", long_mode_request);
        write(5'h02, 32'd63);
        write(5'h02, 32'h10000);
        show("interval_after_refused", 5'h02);
        write(5'h03, 32'd0);
        write(5'h1f, 32'd0);
        write(5'h01, 32'd8);
        $display("refused_pulses = %0d", refused_pulses);
        show("status", 5'h03);

        // the sticky bit clears through control, which also keeps recentring on
        write(5'h01, 32'd6);
        show("status_cleared", 5'h03);
        write(5'h01, 32'd1);
        $display("retrain_pulses = %0d", retrain_pulses);
        $display("recentre_enable = %0d", recentre_enable);

        show("repair", 5'h04);
        show("trim", 5'h05);
        show("dead", 5'h06);
        show("trim_flags", 5'h07);
        show("hop_flags", 5'h08);
        show("codes0", 5'h09);
        show("codes1", 5'h0a);
        show("codes3", 5'h0c);
        show("errors1", 5'h11);
        show("errors4", 5'h14);

        // peaking codes, short in bits 1:0 and long in 3:2, and a refused bit above them
        write(5'h0d, 32'd9);
        show("peak_written", 5'h0d);
        $display("peak_fields = %0d", {peak_long, peak_short});
        write(5'h0d, 32'h16);
        show("peak_after_refused", 5'h0d);
        $display("peak_refused_pulses = %0d", refused_pulses);
        $display("peak_retrain_pulses = %0d", retrain_pulses);

        show("unused", 5'h0e);


        // data holds until the next read
        @(negedge clk) reg_address = 5'h05;
        repeat (2) @(negedge clk);
        $display("held = %0d", reg_read_data);
        $finish;
    end

endmodule
