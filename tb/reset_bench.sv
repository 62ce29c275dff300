`timescale 1ps / 1ps

module reset_bench;

    localparam int LANES = 17;

    logic clk1 = 1'b0;
    logic clk2 = 1'b0;
    logic reset = 1'b1;
    logic [LANES-1:0] lane_clk2 = '0;

    logic [3:0]         tx_sideband_out;
    logic [LANES*8-1:0] tx_lane_bits;
    logic               tx_long_mode;
    logic [LANES*6-1:0] deskew_code;
    logic [5:0]         trim_code;
    logic               rx_long_mode;
    logic [7:0]         rx_sideband_out;
    logic [16*16-1:0]   payload;
    logic               payload_valid;
    logic               active;
    logic               failed;
    logic [31:0]        reg_read_data;
    logic               reg_refused;

    tx_logic #(.LANES(LANES)) transmit (
        .clk1(clk1), .clk2(clk2), .reset(reset), .payload('0), .sideband_in(8'h00),
        .sideband_out(tx_sideband_out), .lane_bits(tx_lane_bits), .long_mode(tx_long_mode)
    );

    rx_logic #(.LANES(LANES)) receive (
        .clk1(clk1), .reset(reset), .lane_clk2(lane_clk2), .lane_bits('0), .lane_phase('0),
        .deskew_code(deskew_code), .trim_code(trim_code), .long_mode(rx_long_mode),
        .sideband_out(rx_sideband_out), .sideband_in(4'h0), .payload(payload),
        .payload_valid(payload_valid), .active(active), .failed(failed),
        .reg_write(1'b0), .reg_read(1'b0), .reg_address(5'h00), .reg_write_data(32'h0),
        .reg_read_data(reg_read_data), .reg_refused(reg_refused)
    );

    always #250 clk2 = ~clk2;
    always #500 clk1 = ~clk1;
    always #250 lane_clk2 = ~lane_clk2;

    localparam int OUTPUT_BITS = 4 + LANES * 8 + 1 + LANES * 6 + 6 + 1 + 8 + 256 + 1 + 1 + 1 + 32 + 1;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_bits = '0;

    assign outputs = {tx_sideband_out, tx_lane_bits, tx_long_mode, deskew_code, trim_code, rx_long_mode,
                      rx_sideband_out, payload, payload_valid, active, failed, reg_read_data, reg_refused};

    // a bit counts once, unknown in reset or after its release
    task automatic mark_unknown();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits[i] = 1'b1;
    endtask

    initial begin
        #10300;
        mark_unknown();
        reset = 1'b0;
        #20300;
        mark_unknown();
        $display("result unknown_outputs 1 %0d", $countones(unknown_bits));
        $display("result output_bits 1 %0d", OUTPUT_BITS);
        $display("result end 1 1");
        $finish;
    end

endmodule
