`timescale 1ps / 1ps

module des8to16 #(
    parameter int FIFO_DEPTH  = 8,
    parameter int START_LEVEL = 2
) (
    input  logic        clk2,
    input  logic [7:0]  d,
    input  logic        clk1,
    input  logic        reset,
    input  logic        slip,
    input  logic        slip_two,
    input  logic        advance_two,
    input  logic [1:0]  word_delay,
    output logic [5:0]  bit_delay,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        next_valid,
    output logic        fifo_error
);

    localparam int ADDR_BITS = $clog2(FIFO_DEPTH);
    localparam int PTR_BITS  = ADDR_BITS + 1;

    typedef logic [PTR_BITS-1:0] pointer_t;

    function automatic pointer_t to_gray(input pointer_t value);
        return value ^ (value >> 1);
    endfunction

    function automatic pointer_t from_gray(input pointer_t value);
        pointer_t result;
        result[PTR_BITS-1] = value[PTR_BITS-1];
        for (int i = PTR_BITS - 2; i >= 0; i--)
            result[i] = result[i+1] ^ value[i];
        return result;
    endfunction

    logic [15:0] fifo [FIFO_DEPTH];

    logic [1:0]  lane_reset_pipe;
    logic [1:0]  die_reset_pipe;
    logic        lane_reset;
    logic        die_reset;

    logic        second_half;
    pointer_t    write_gray;
    pointer_t    write_pointer;
    logic [7:0]  first_group;
    logic [FIFO_DEPTH-1:0] write_enable;
    logic [FIFO_DEPTH-1:0] write_hold;

    pointer_t [1:0] write_gray_die;
    pointer_t    write_pointer_die;
    pointer_t    read_pointer;
    pointer_t    level;
    logic        running;
    logic        read;
    logic        underflow;
    logic [15:0] fifo_word;

    logic [5:0]  slip_offset;
    logic [3:0]  shift;
    logic [3:0]  shift_n;
    logic [3:0]  delay_select;
    logic [15:0] previous;
    logic        previous_valid;
    logic [22:0] funnel_8;
    logic [18:0] funnel_4;
    logic [16:0] funnel_2;
    logic [15:0] window;
    logic        window_valid;
    logic [2:0][15:0] delayed;
    logic [2:0]  delayed_valid;
    logic [15:0] aligned;
    logic        aligned_valid;

    // reset release, one synchroniser per clock
    always_ff @(posedge clk2 or posedge reset) begin
        if (reset)
            lane_reset_pipe <= 2'b11;
        else
            lane_reset_pipe <= {lane_reset_pipe[0], 1'b0};
    end

    always_ff @(posedge clk1 or posedge reset) begin
        if (reset)
            die_reset_pipe <= 2'b11;
        else
            die_reset_pipe <= {die_reset_pipe[0], 1'b0};
    end

    assign lane_reset = lane_reset_pipe[1];
    assign die_reset  = die_reset_pipe[1];

    // lane side: two groups a word, d0 of the first group is bit 0
    assign write_pointer = from_gray(write_gray);

    always_ff @(posedge clk2 or posedge lane_reset) begin
        if (lane_reset) begin
            second_half <= 1'b0;
            write_gray  <= '0;
        end else begin
            second_half <= ~second_half;
            if (second_half)
                write_gray <= to_gray(write_pointer + 1'b1);
        end
    end

    // The entry's write enable and its complement come from flip-flops of
    // their own, decoded a cycle ahead, so each storage bit takes a single
    // AND-OR gate in place of a multiplexer and the enables carry no decode.
    always_ff @(posedge clk2) begin
        first_group <= d;
        for (int e = 0; e < FIFO_DEPTH; e++) begin
            write_enable[e] <= !second_half && write_pointer[ADDR_BITS-1:0] == ADDR_BITS'(e);
            write_hold[e]   <= !(!second_half && write_pointer[ADDR_BITS-1:0] == ADDR_BITS'(e));
        end
    end

    // A word is read only after its pointer has crossed. There is no full
    // check: the read side keeps the level at START_LEVEL plus the pointer
    // synchroniser's lag, well inside the depth, while a full flag on the
    // write side's late copy of the read pointer would refuse writes close
    // to that level. Entry 0 is also written while the lane side is held in
    // reset, which is harmless, because it is written again before its
    // pointer crosses.
    always_ff @(posedge clk2) begin
        for (int e = 0; e < FIFO_DEPTH; e++)
            fifo[e] <= ({16{write_enable[e]}} & {d, first_group}) | ({16{write_hold[e]}} & fifo[e]);
    end

    // Reading starts once START_LEVEL words are seen and then runs every
    // cycle. Two words of slack keep a pointer that crosses a cycle late from
    // emptying the FIFO. The synchroniser needs no reset: the read side's
    // reset lasts two clk1 edges past the reset input, over which it fills
    // with the lane side's pointer, zero in reset and known after it.
    assign write_pointer_die = from_gray(write_gray_die[1]);
    assign level = write_pointer_die - read_pointer;
    assign read  = running && (level != '0);

    always_ff @(posedge clk1)
        write_gray_die <= {write_gray_die[0], write_gray};

    always_ff @(posedge clk1 or posedge die_reset) begin
        if (die_reset) begin
            read_pointer <= '0;
            running      <= 1'b0;
            underflow    <= 1'b0;
        end else begin
            if (!running) begin
                running <= (level >= pointer_t'(START_LEVEL));
            end else if (level == '0) begin
                running   <= 1'b0;
                underflow <= 1'b1;
            end
            if (read)
                read_pointer <= read_pointer + 1'b1;
        end
    end

    assign fifo_error = underflow;

    // read port as a decoded AND-OR
    always_comb begin
        fifo_word = '0;
        for (int e = 0; e < FIFO_DEPTH; e++)
            fifo_word |= {16{read_pointer[ADDR_BITS-1:0] == ADDR_BITS'(e)}} & fifo[e];
    end

    // each slip delays the window by one bit, each word of delay by sixteen
    assign bit_delay = slip_offset + {word_delay, 4'b0};

    // The selects are registered, in both polarities, so the window's
    // stages and the word delay take AND-OR gates. A slip reaches the
    // words one cycle after bit_delay shows it.
    always_ff @(posedge clk1) begin
        shift   <= bit_delay[3:0];
        shift_n <= ~bit_delay[3:0];
        for (int i = 0; i < 4; i++)
            delay_select[i] <= (bit_delay[5:4] == 2'(i));
    end

    // The window is bits 16 - shift to 31 - shift of the previous word and
    // this one, shifted by eight first so that each stage is only as wide
    // as the stages after it need.
    always_comb begin
        logic [30:0] joined;
        joined   = {fifo_word, previous[15:1]};
        funnel_8 = ({23{shift[3]}} & joined[22:0])   | ({23{shift_n[3]}} & joined[30:8]);
        funnel_4 = ({19{shift[2]}} & funnel_8[18:0]) | ({19{shift_n[2]}} & funnel_8[22:4]);
        funnel_2 = ({17{shift[1]}} & funnel_4[16:0]) | ({17{shift_n[1]}} & funnel_4[18:2]);
        window   = ({16{shift[0]}} & funnel_2[15:0]) | ({16{shift_n[0]}} & funnel_2[16:1]);
    end

    // word_valid one cycle ahead, so that a valid over many lanes can be registered
    assign next_valid = aligned_valid;

    always_comb begin
        aligned       = {16{delay_select[0]}} & window;
        aligned_valid = delay_select[0] && window_valid;
        for (int i = 1; i < 4; i++) begin
            aligned       |= {16{delay_select[i]}} & delayed[i-1];
            aligned_valid |= delay_select[i] && delayed_valid[i-1];
        end
    end

    // The history moves every cycle and carries no reset. Its valid bits
    // mark the words that came from the FIFO in consecutive reads, so a
    // word that spans a gap, or holds an unwritten entry, is never valid.
    assign window_valid = read && previous_valid;

    always_ff @(posedge clk1) begin
        previous <= fifo_word;
        delayed  <= {delayed[1:0], window};
        word     <= aligned;
    end

    always_ff @(posedge clk1 or posedge die_reset) begin
        if (die_reset) begin
            slip_offset    <= '0;
            previous_valid <= 1'b0;
            delayed_valid  <= '0;
            word_valid     <= 1'b0;
        end else begin
            if (slip)
                slip_offset <= slip_offset + 6'd1;
            else if (slip_two)
                slip_offset <= slip_offset + 6'd2;
            else if (advance_two)
                slip_offset <= slip_offset - 6'd2;
            previous_valid <= read;
            delayed_valid  <= {delayed_valid[1:0], window_valid};
            word_valid     <= aligned_valid;
        end
    end

endmodule
