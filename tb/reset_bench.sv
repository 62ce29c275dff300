`timescale 1ps / 1ps

module reset_bench;

    localparam int LANES = 17;

    logic               tx_clk1 = 1'b0;
    logic               tx_clk2 = 1'b0;
    logic               rx_clk1 = 1'b0;
    logic               reset;
    logic [LANES-1:0]   lane_clk2 = '0;
    logic [16*16-1:0]   tx_payload = '0;
    logic [7:0]         tx_sideband_in = '0;
    logic [3:0]         tx_sideband_out;
    logic [LANES*8-1:0] tx_lane_bits;
    logic               tx_long_mode;
    logic [LANES*6-1:0] deskew_code;
    logic [5:0]         trim_code;
    logic               rx_long_mode;
    logic [1:0]         peak;
    logic [7:0]         rx_sideband_out;
    logic [16*16-1:0]   rx_payload;
    logic               payload_valid;
    logic               active;
    logic               failed;
    logic [31:0]        reg_read_data;
    logic               reg_refused;

    tx_logic sender (
        .clk1(tx_clk1), .clk2(tx_clk2), .reset(reset), .payload(tx_payload),
        .sideband_in(tx_sideband_in), .sideband_out(tx_sideband_out),
        .lane_bits(tx_lane_bits), .long_mode(tx_long_mode)
    );

    // the lanes' inputs stay unknown, as a real die's do before the clock arrives
    rx_logic receiver (
        .clk1(rx_clk1), .reset(reset), .lane_clk2(lane_clk2), .lane_bits({LANES*8{1'bx}}),
        .lane_phase({LANES{1'bx}}), .deskew_code(deskew_code), .trim_code(trim_code),
        .long_mode(rx_long_mode), .peak(peak), .sideband_out(rx_sideband_out), .sideband_in(4'bxxxx),
        .payload(rx_payload), .payload_valid(payload_valid), .active(active), .failed(failed),
        .reg_write(1'b0), .reg_read(1'b1), .reg_address(5'h03), .reg_write_data(32'h0),
        .reg_read_data(reg_read_data), .reg_refused(reg_refused)
    );

    // the same die with no forwarded clock: no lane clock ever toggles
    logic [LANES*6-1:0] still_deskew_code;
    logic [5:0]         still_trim_code;
    logic               still_long_mode;
    logic [1:0]         still_peak;
    logic [7:0]         still_sideband_out;
    logic [16*16-1:0]   still_payload;
    logic               still_payload_valid;
    logic               still_active;
    logic               still_failed;
    logic [31:0]        still_reg_read_data;
    logic               still_reg_refused;

    rx_logic receiver_still (
        .clk1(rx_clk1), .reset(reset), .lane_clk2('0), .lane_bits({LANES*8{1'bx}}),
        .lane_phase({LANES{1'bx}}), .deskew_code(still_deskew_code), .trim_code(still_trim_code),
        .long_mode(still_long_mode), .peak(still_peak), .sideband_out(still_sideband_out), .sideband_in(4'bxxxx),
        .payload(still_payload), .payload_valid(still_payload_valid), .active(still_active),
        .failed(still_failed), .reg_write(1'b0), .reg_read(1'b1), .reg_address(5'h03), .reg_write_data(32'h0),
        .reg_read_data(still_reg_read_data), .reg_refused(still_reg_refused)
    );

    always #500 tx_clk1 = ~tx_clk1;
    always #250 tx_clk2 = ~tx_clk2;
    initial begin
        #211;
        forever #500 rx_clk1 = ~rx_clk1;
    end
    always #250 lane_clk2 = ~lane_clk2;

    localparam int TX_BITS     = 4 + LANES * 8 + 1;
    localparam int RX_BITS     = LANES * 6 + 6 + 1 + 2 + 8 + 256 + 1 + 1 + 1 + 32 + 1;
    localparam int OUTPUT_BITS = TX_BITS + RX_BITS;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [RX_BITS-1:0]     still_outputs;
    logic [OUTPUT_BITS-1:0] unknown_bits = '0;
    logic [RX_BITS-1:0]     still_unknown_bits = '0;

    assign outputs = {tx_sideband_out, tx_lane_bits, tx_long_mode, deskew_code, trim_code, rx_long_mode,
                      peak, rx_sideband_out, rx_payload, payload_valid, active, failed, reg_read_data, reg_refused};
    assign still_outputs = {still_deskew_code, still_trim_code, still_long_mode, still_peak, still_sideband_out, still_payload,
                            still_payload_valid, still_active, still_failed, still_reg_read_data, still_reg_refused};

    // a bit counts once, unknown in reset or after its release
    task automatic mark_unknown();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits[i] = 1'b1;
        for (int i = 0; i < RX_BITS; i++)
            if (still_outputs[i] !== 1'b0 && still_outputs[i] !== 1'b1)
                still_unknown_bits[i] = 1'b1;
    endtask

    initial begin
        // an asserted edge before any clock edge, as a die's reset gives
        #2 reset = 1'b1;
        #1 mark_unknown();
        #4000 mark_unknown();
        reset = 1'b0;
        repeat (200) begin
            @(negedge rx_clk1);
            mark_unknown();
        end
        $display("unknown_outputs_clocked = %0d", $countones(unknown_bits));
        $display("unknown_outputs_no_clock = %0d", $countones(still_unknown_bits));
        $finish;
    end

endmodule
