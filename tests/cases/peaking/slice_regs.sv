`timescale 1ps / 1ps

module slice_regs #(
    parameter int LANES            = 17,
    parameter int INTERVAL_DEFAULT = 4096,
    parameter int INTERVAL_MINIMUM = 64,
    parameter int PEAK_LONG_RESET  = 1,
    parameter int PEAK_SHORT_RESET = 3
) (
    input  logic       clk,
    input  logic       reset,
    output logic [1:0] peak_long,
    output logic [1:0] peak_short
);
    always_ff @(posedge clk)
        if (reset) begin
            peak_long  <= 2'(PEAK_LONG_RESET);
            peak_short <= 2'(PEAK_SHORT_RESET);
        end
endmodule
