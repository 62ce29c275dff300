`timescale 1ps / 1ps

module prbs_check #(
    parameter int ERROR_BITS = 8,
    parameter int LOCK_WORDS = 4
) (
    input  logic                  clk,
    input  logic                  reset,
    input  logic [15:0]           word,
    input  logic                  word_valid,
    input  logic                  fixed_phase,
    input  logic [15:0]           expected,
    input  logic                  clear,
    input  logic                  count_enable,
    output logic [ERROR_BITS-1:0] errors,
    output logic                  lock
);

    localparam int LOCK_BITS = $clog2(LOCK_WORDS + 1);

    logic [6:0]           history;
    logic                 history_valid;
    logic [22:0]          stream;
    logic [15:0]          mismatch;
    logic [15:0]          checked;
    logic                 word_error;
    logic [LOCK_BITS-1:0] clean_words;

    // x^7 + x^6 + 1: each bit against the bits 6 and 7 before it
    assign stream = {word, history};

    always_comb begin
        for (int i = 0; i < 16; i++)
            mismatch[i] = stream[i+7] ^ stream[i+1] ^ stream[i];
    end

    // The first seven bits are checked against the history only when the
    // word before was valid too, so an unwritten word never reaches a count.
    assign checked = history_valid ? mismatch : {mismatch[15:7], 7'b0};

    // An all-zero word satisfies the recurrence, so it is counted as an
    // error to keep a dead lane from passing the self-synchronising check.
    assign word_error = fixed_phase ? (word != expected) : ((|checked) || (word == '0));

    // history without reset, marked by the word's valid bit
    always_ff @(posedge clk)
        history <= word[15:9];

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            history_valid <= 1'b0;
            errors        <= '0;
            clean_words   <= '0;
            lock          <= 1'b0;
        end else begin
            history_valid <= word_valid;

            if (clear) begin
                errors      <= '0;
                clean_words <= '0;
                lock        <= 1'b0;
            end else if (word_valid) begin
                if (word_error) begin
                    clean_words <= '0;
                    lock        <= 1'b0;
                    if (count_enable && errors != '1)
                        errors <= errors + 1'b1;
                end else if (!lock) begin
                    clean_words <= clean_words + 1'b1;
                    lock        <= (clean_words == LOCK_BITS'(LOCK_WORDS - 1));
                end
            end
        end
    end

endmodule
