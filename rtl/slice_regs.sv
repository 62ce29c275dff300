`timescale 1ps / 1ps

module slice_regs #(
    parameter int LANES            = 17,
    parameter int INTERVAL_DEFAULT = 4096,
    parameter int INTERVAL_MINIMUM = 64,
    parameter int PEAK_LONG_RESET  = 3,
    parameter int PEAK_SHORT_RESET = 2
) (
    input  logic               clk,
    input  logic               reset,

    input  logic               reg_write,
    input  logic               reg_read,
    input  logic [4:0]         reg_address,
    input  logic [31:0]        reg_write_data,
    output logic [31:0]        reg_read_data,
    output logic               reg_refused,

    output logic               long_mode_request,
    output logic               retrain,
    output logic               recentre_enable,
    output logic [15:0]        recentre_interval,
    output logic [1:0]         peak_long,
    output logic [1:0]         peak_short,

    input  logic [3:0]         state_code,
    input  logic [3:0]         failed_cause,
    input  logic [3:0]         failed_state,
    input  logic               active,
    input  logic               failed,
    input  logic               payload_valid,
    input  logic               repair_valid,
    input  logic [3:0]         repair_lane,
    input  logic               no_spare,
    input  logic [5:0]         trim_code,
    input  logic [LANES-1:0]   dead_lanes,
    input  logic [LANES-1:0]   trim_flags,
    input  logic [LANES-1:0]   hop_flags,
    input  logic [LANES*6-1:0] deskew_code,
    input  logic [LANES*8-1:0] lane_errors
);

    typedef enum logic [4:0] {
        MODE       = 5'h00,
        CONTROL    = 5'h01,
        INTERVAL   = 5'h02,
        STATUS     = 5'h03,
        REPAIR     = 5'h04,
        TRIM       = 5'h05,
        DEAD       = 5'h06,
        TRIM_FLAG  = 5'h07,
        HOP_FLAG   = 5'h08,
        CODES      = 5'h09,
        PEAK       = 5'h0d,
        ERRORS     = 5'h10
    } address_t;

    localparam int CODE_REGISTERS  = (LANES + 4) / 5;
    localparam int ERROR_REGISTERS = (LANES + 3) / 4;

    logic        refused_sticky;
    logic        write_pending;
    logic [4:0]  write_address;
    logic [31:0] write_data;
    logic        mode_fits;
    logic        control_fits;
    logic        interval_fits;
    logic        peak_fits;
    logic        accepted;
    logic [31:0] read_value;

    // A write is taken into registers at the port and applied a cycle later, so that the
    // core's half of the word clock is not shared with the range checks.
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            write_pending <= 1'b0;
        else
            write_pending <= reg_write;
    end

    always_ff @(posedge clk) begin
        write_address <= reg_address;
        write_data    <= reg_write_data;
    end

    // a write outside a field's range, or to a read-only address, is refused
    assign mode_fits     = (write_data[31:1] == '0);
    assign control_fits  = (write_data[31:3] == '0);
    assign interval_fits = (write_data[31:16] == '0) && (write_data[15:0] >= 16'(INTERVAL_MINIMUM));
    assign peak_fits     = (write_data[31:4] == '0);

    always_comb begin
        case (write_address)
            MODE:     accepted = mode_fits;
            CONTROL:  accepted = control_fits;
            INTERVAL: accepted = interval_fits;
            PEAK:     accepted = peak_fits;
            default:  accepted = 1'b0;
        endcase
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            long_mode_request <= 1'b0;
            retrain           <= 1'b0;
            recentre_enable   <= 1'b1;
            recentre_interval <= 16'(INTERVAL_DEFAULT);
            peak_long         <= 2'(PEAK_LONG_RESET);
            peak_short        <= 2'(PEAK_SHORT_RESET);
            reg_refused       <= 1'b0;
            refused_sticky    <= 1'b0;
        end else begin
            retrain     <= 1'b0;
            reg_refused <= 1'b0;
            if (write_pending) begin
                if (!accepted) begin
                    reg_refused    <= 1'b1;
                    refused_sticky <= 1'b1;
                end else begin
                    case (write_address)
                        MODE: begin
                            long_mode_request <= write_data[0];
                            retrain           <= 1'b1;
                        end
                        CONTROL: begin
                            retrain         <= write_data[0];
                            recentre_enable <= write_data[1];
                            if (write_data[2])
                                refused_sticky <= 1'b0;
                        end
                        // a new code retrains, because the trim and deskew found under the old one no longer hold
                        PEAK: begin
                            peak_short <= write_data[1:0];
                            peak_long  <= write_data[3:2];
                            retrain    <= 1'b1;
                        end
                        default: recentre_interval <= write_data[15:0];
                    endcase
                end
            end
        end
    end

    // Read port, data the cycle after the request. Each address is decoded
    // once and its value ANDed in, which maps to fewer cells than a case
    // with computed lane indices.
    always_comb begin
        logic [CODE_REGISTERS*30-1:0] codes;
        logic [ERROR_REGISTERS*32-1:0] counts;
        codes  = (CODE_REGISTERS*30)'(deskew_code);
        counts = (ERROR_REGISTERS*32)'(lane_errors);
        read_value = ({32{reg_address == MODE}}      & 32'(long_mode_request))
                   | ({32{reg_address == CONTROL}}   & 32'({recentre_enable, 1'b0}))
                   | ({32{reg_address == INTERVAL}}  & 32'(recentre_interval))
                   | ({32{reg_address == PEAK}}      & 32'({peak_long, peak_short}))
                   | ({32{reg_address == STATUS}}    & 32'({refused_sticky, payload_valid, failed, active,
                                                           failed_state, failed_cause, state_code}))
                   | ({32{reg_address == REPAIR}}    & 32'({no_spare, repair_lane, repair_valid}))
                   | ({32{reg_address == TRIM}}      & 32'(trim_code))
                   | ({32{reg_address == DEAD}}      & 32'(dead_lanes))
                   | ({32{reg_address == TRIM_FLAG}} & 32'(trim_flags))
                   | ({32{reg_address == HOP_FLAG}}  & 32'(hop_flags));
        for (int r = 0; r < CODE_REGISTERS; r++)
            read_value |= {32{reg_address == 5'(CODES + r)}} & 32'(codes[30*r +: 30]);
        for (int r = 0; r < ERROR_REGISTERS; r++)
            read_value |= {32{reg_address == 5'(ERRORS + r)}} & counts[32*r +: 32];
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            reg_read_data <= '0;
        else if (reg_read)
            reg_read_data <= read_value;
    end

endmodule
