`timescale 1ps / 1ps

module lane_repair #(
    parameter int  LANES   = 17,
    parameter bit  RECEIVE = 1'b0
) (
    input  logic                clk,
    input  logic [LANES*16-1:0] lanes_in,
    input  logic [15:0]         spare_idle,
    input  logic                repair_valid,
    input  logic [3:0]          repair_lane,
    input  logic                enable,
    output logic [LANES*16-1:0] lanes_out
);

    localparam int SPARE = LANES - 1;

    logic [SPARE-1:0] take_own;
    logic [SPARE-1:0] take_spare;

    // Receiving die: each lane's choice of its own word or the spare's is
    // registered in both polarities, a cycle behind the repair, which only
    // changes while enable is low. Every word is zero while enable is low.
    always_ff @(posedge clk) begin
        for (int n = 0; n < SPARE; n++) begin
            take_spare[n] <= repair_valid && repair_lane == 4'(n);
            take_own[n]   <= !(repair_valid && repair_lane == 4'(n));
        end
    end

    always_comb begin
        lanes_out = lanes_in;
        if (RECEIVE) begin
            for (int n = 0; n < SPARE; n++)
                lanes_out[16*n +: 16] = {16{enable}} & (({16{take_own[n]}} & lanes_in[16*n +: 16]) |
                                                        ({16{take_spare[n]}} & lanes_in[16*SPARE +: 16]));
            lanes_out[16*SPARE +: 16] = {16{enable}} & lanes_in[16*SPARE +: 16];
        end else begin
            // sending die: the spare carries the repaired lane or its idle word
            lanes_out[16*SPARE +: 16] = repair_valid ? lanes_in[16*repair_lane +: 16] : spare_idle;
        end
    end

endmodule
