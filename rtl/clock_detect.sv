`timescale 1ps / 1ps

module clock_detect #(
    parameter int WINDOW_CYCLES = 32,
    parameter int GOOD_WINDOWS  = 4,
    parameter int TOLERANCE     = 8
) (
    input  logic lane_clk2,
    input  logic clk1,
    input  logic reset,
    input  logic restart,
    output logic clock_ok
);

    localparam int EXPECTED     = 2 * WINDOW_CYCLES;
    localparam int COUNT_BITS   = $clog2(EXPECTED + 16 + 1);
    localparam int WINDOW_BITS  = $clog2(WINDOW_CYCLES);
    localparam int WINDOWS_BITS = $clog2(GOOD_WINDOWS + 1);

    logic [3:0]              lane_count;
    logic [3:0]              lane_gray;
    logic [1:0][3:0]         gray_sync;
    logic [3:0]              seen;
    logic [3:0]              seen_last;
    logic [3:0]              advance;
    logic [COUNT_BITS-1:0]   window_count;
    logic [WINDOW_BITS-1:0]  window_cycle;
    logic [WINDOWS_BITS-1:0] good_windows;
    logic [COUNT_BITS-1:0]   window_total;
    logic                    window_good;

    function automatic logic [3:0] from_gray(input logic [3:0] value);
        logic [3:0] result;
        result[3] = value[3];
        for (int i = 2; i >= 0; i--)
            result[i] = result[i+1] ^ value[i];
        return result;
    endfunction

    // Free-running count of the lane's clk2. Only the die reset clears it,
    // never the held reset of the forwarded domain, so that it can see the
    // clock return while that domain waits.
    always_ff @(posedge lane_clk2 or posedge reset) begin
        if (reset) begin
            lane_count <= '0;
            lane_gray  <= '0;
        end else begin
            lane_count <= lane_count + 1'b1;
            lane_gray  <= (lane_count + 1'b1) ^ ((lane_count + 1'b1) >> 1);
        end
    end

    // clk2 edges counted over a window of clk1 cycles, two expected a cycle.
    // The advance of each cycle is registered before it is added, which
    // only shifts the count by a cycle, and it needs no reset because the
    // die reset holds the counter at zero over two clk1 edges.
    assign seen         = from_gray(gray_sync[1]);
    assign window_total = window_count + COUNT_BITS'(advance);

    always_ff @(posedge clk1)
        advance <= seen - seen_last;

    assign window_good  = (window_total >= COUNT_BITS'(EXPECTED - TOLERANCE)) &&
                          (window_total <= COUNT_BITS'(EXPECTED + TOLERANCE));

    always_ff @(posedge clk1 or posedge reset) begin
        if (reset) begin
            gray_sync    <= '0;
            seen_last    <= '0;
            window_count <= '0;
            window_cycle <= '0;
            good_windows <= '0;
            clock_ok     <= 1'b0;
        end else begin
            gray_sync <= {gray_sync[0], lane_gray};
            seen_last <= seen;

            if (window_cycle == WINDOW_BITS'(WINDOW_CYCLES - 1)) begin
                window_cycle <= '0;
                window_count <= '0;
                if (!window_good) begin
                    good_windows <= '0;
                    clock_ok     <= 1'b0;
                end else if (good_windows != WINDOWS_BITS'(GOOD_WINDOWS)) begin
                    good_windows <= good_windows + 1'b1;
                end else begin
                    clock_ok <= 1'b1;
                end
            end else begin
                window_cycle <= window_cycle + 1'b1;
                if (window_count < COUNT_BITS'(EXPECTED + 16))
                    window_count <= window_total;
            end

            if (restart) begin
                good_windows <= '0;
                clock_ok     <= 1'b0;
            end
        end
    end

endmodule
