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
    logic [7:0]  first_group;
    pointer_t    write_pointer;
    pointer_t    write_gray;
    pointer_t [1:0] read_gray_lane;
    pointer_t    read_pointer_lane;
    logic        fifo_full;
    logic        overflow;

    pointer_t [1:0] write_gray_die;
    pointer_t    write_pointer_die;
    pointer_t    read_pointer;
    pointer_t    read_gray;
    pointer_t    level;
    logic        running;
    logic        read;
    logic [1:0]  overflow_die;
    logic        underflow;
    logic [15:0] fifo_word;

    logic [5:0]  slip_offset;
    logic [15:0] previous;
    logic [31:0] joined;
    logic [15:0] window;
    logic [2:0][15:0] delayed;
    logic [3:0][15:0] aligned;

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

    // lane side: pair groups into words, d0 of the first group is bit 0
    assign read_pointer_lane = from_gray(read_gray_lane[1]);
    assign fifo_full = (pointer_t'(write_pointer - read_pointer_lane) == pointer_t'(FIFO_DEPTH));

    always_ff @(posedge clk2 or posedge lane_reset) begin
        if (lane_reset) begin
            read_gray_lane <= '0;
            second_half    <= 1'b0;
            first_group    <= '0;
            write_pointer  <= '0;
            write_gray     <= '0;
            overflow       <= 1'b0;
        end else begin
            read_gray_lane <= {read_gray_lane[0], read_gray};
            second_half    <= ~second_half;
            if (!second_half) begin
                first_group <= d;
            end else if (fifo_full) begin
                overflow <= 1'b1;
            end else begin
                write_pointer <= write_pointer + 1'b1;
                write_gray    <= to_gray(write_pointer + 1'b1);
            end
        end
    end

    // storage has no reset, a word is read only after its pointer has crossed
    always_ff @(posedge clk2) begin
        if (second_half && !fifo_full && !lane_reset)
            fifo[write_pointer[ADDR_BITS-1:0]] <= {d, first_group};
    end

    // Reading starts once START_LEVEL words are seen and then runs every
    // cycle. Two words of slack keep a pointer that crosses a cycle late from
    // emptying the FIFO.
    assign write_pointer_die = from_gray(write_gray_die[1]);
    assign level = write_pointer_die - read_pointer;
    assign read  = running && (level != '0);

    always_ff @(posedge clk1 or posedge die_reset) begin
        if (die_reset) begin
            write_gray_die <= '0;
            overflow_die   <= '0;
            read_pointer   <= '0;
            read_gray      <= '0;
            running        <= 1'b0;
            underflow      <= 1'b0;
        end else begin
            write_gray_die <= {write_gray_die[0], write_gray};
            overflow_die   <= {overflow_die[0], overflow};
            if (!running) begin
                running <= (level >= pointer_t'(START_LEVEL));
            end else if (level == '0) begin
                running   <= 1'b0;
                underflow <= 1'b1;
            end
            if (read) begin
                read_pointer <= read_pointer + 1'b1;
                read_gray    <= to_gray(read_pointer + 1'b1);
            end
        end
    end

    assign fifo_error = underflow || overflow_die[1];
    assign fifo_word  = fifo[read_pointer[ADDR_BITS-1:0]];

    // each slip delays the window by one bit, each word of delay by sixteen
    assign bit_delay = slip_offset + {word_delay, 4'b0};
    assign joined    = {fifo_word, previous} << bit_delay[3:0];
    assign window    = joined[31:16];

    always_comb begin
        aligned[0] = window;
        for (int i = 1; i < 4; i++)
            aligned[i] = delayed[i-1];
    end

    always_ff @(posedge clk1 or posedge die_reset) begin
        if (die_reset) begin
            slip_offset <= '0;
            previous    <= '0;
            delayed     <= '0;
            word        <= '0;
            word_valid  <= 1'b0;
        end else begin
            if (slip)
                slip_offset <= slip_offset + 6'd1;
            else if (slip_two)
                slip_offset <= slip_offset + 6'd2;
            else if (advance_two)
                slip_offset <= slip_offset - 6'd2;
            word_valid <= read;
            if (read) begin
                previous <= fifo_word;
                delayed  <= {delayed[1:0], window};
                word     <= aligned[bit_delay[5:4]];
            end
        end
    end

endmodule
