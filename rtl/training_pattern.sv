`timescale 1ps / 1ps

module training_pattern (
    input  logic [2:0]  index,
    output logic [15:0] word
);

    // PRBS7 from its run of six zeros, behind one extra zero, bit 0 first
    always_comb begin
        case (index)
            3'd0:    word = 16'h6080;
            3'd1:    word = 16'h9e28;
            3'd2:    word = 16'hae68;
            3'd3:    word = 16'he17c;
            3'd4:    word = 16'hb648;
            3'd5:    word = 16'hc6f6;
            3'd6:    word = 16'h9dd2;
            default: word = 16'hfea9;
        endcase
    end

endmodule
