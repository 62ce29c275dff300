`timescale 1ps / 1ps

module lane_repair #(
    parameter int  LANES   = 17,
    parameter bit  RECEIVE = 1'b0
) (
    input  logic [LANES*16-1:0] lanes_in,
    input  logic [15:0]         spare_idle,
    input  logic                repair_valid,
    input  logic [3:0]          repair_lane,
    output logic [LANES*16-1:0] lanes_out
);

    localparam int SPARE = LANES - 1;

    always_comb begin
        lanes_out = lanes_in;
        if (RECEIVE) begin
            // receiving die: the repaired lane's word comes from the spare
            for (int n = 0; n < SPARE; n++)
                if (repair_valid && repair_lane == 4'(n))
                    lanes_out[16*n +: 16] = lanes_in[16*SPARE +: 16];
        end else begin
            // sending die: the spare carries the repaired lane or its idle word
            lanes_out[16*SPARE +: 16] = repair_valid ? lanes_in[16*repair_lane +: 16] : spare_idle;
        end
    end

endmodule
