// Self-test of the receive chain. Once ST_EN is high and ZERO has fallen, the tester's
// tone is gated on ATT_ON by one 16-bit word of a PRBS (x^16 + x^14 + x^13 + x^11 + 1,
// seed 0xACE1) at 4 clocks a bit, and DOUT is compared with each bit LATENCY_CLOCKS
// later. The number of disagreements is then sent on ST_ERR as a start bit and 5 bits,
// MSB first, 4 clocks each, after which ST_DONE rises, with ST_PASS if the count is zero.

module kw_selftest #(
    // The comparator decides on the last clock of a bit, three clocks after ATT_ON
    // takes it, and its SR latch holds DOUT until the next edge, where we clock it in.
    parameter int          LATENCY_CLOCKS = 4,

    // The first bit leaves GUARD_CLOCKS + 2 clocks after ZERO falls (0.75 us), past
    // the 0.5 us that the comparator inputs may take to settle after the release.
    parameter int          GUARD_CLOCKS   = 4,

    parameter logic [15:0] SEED           = 16'hACE1
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic ST_EN,
    input  logic ZERO,
    input  logic DOUT,
    output logic ATT_ON,
    output logic TEST,
    output logic ST_DONE,
    output logic ST_PASS,
    output logic ST_ERR
);

    localparam int COUNT_WIDTH = 5;
    localparam int FRAME_BITS = COUNT_WIDTH + 1;
    localparam int GUARD_WIDTH = GUARD_CLOCKS > 0 ? $clog2(GUARD_CLOCKS + 1) : 1;

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        RUN,
        REPORT,
        DONE
    } state_t;

    state_t state;

    // reset released on a clock edge, asserted at once
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // ST_EN and ZERO come from other clock domains
    logic st_en_meta, st_en_sync;
    logic zero_meta, zero_sync;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            st_en_meta <= 1'b0;
            st_en_sync <= 1'b0;
            zero_meta  <= 1'b1;
            zero_sync  <= 1'b1;
        end else begin
            st_en_meta <= ST_EN;
            st_en_sync <= st_en_meta;
            zero_meta  <= ZERO;
            zero_sync  <= zero_meta;
        end
    end

    // PRBS, Fibonacci form shifting towards bit 0. The new bit is the one sent,
    // because the first 16 bits out of bit 0 would be the seed and show no tap.
    logic [15:0] prbs;
    logic        prbs_next_bit;

    assign prbs_next_bit = prbs[0] ^ prbs[2] ^ prbs[3] ^ prbs[5];

    // the sent bit and a start mark travel down this pipe to the compare
    logic [LATENCY_CLOCKS-1:0] expected_pipe;
    logic [LATENCY_CLOCKS-1:0] strobe_pipe;

    logic [GUARD_WIDTH-1:0] guard_count;
    logic [1:0]             phase;
    logic [3:0]             bit_index;
    logic [3:0]             compare_count;
    logic [COUNT_WIDTH-1:0] error_count;
    logic [FRAME_BITS-1:0]  frame;
    logic [2:0]             frame_index;

    logic load_bit;
    logic compare_now;
    logic disagree;

    assign load_bit    = state == RUN && phase == 2'd3 && bit_index != 4'd15;
    assign compare_now = strobe_pipe[LATENCY_CLOCKS-1];
    assign disagree    = compare_now && (DOUT != expected_pipe[LATENCY_CLOCKS-1]);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            guard_count   <= '0;
            prbs          <= SEED;
            phase         <= '0;
            bit_index     <= '0;
            compare_count <= '0;
            error_count   <= '0;
            frame         <= '0;
            frame_index   <= '0;
            expected_pipe <= '0;
            strobe_pipe   <= '0;
            ATT_ON        <= 1'b0;
            TEST          <= 1'b0;
            ST_DONE       <= 1'b0;
            ST_PASS       <= 1'b0;
            ST_ERR        <= 1'b0;
        end else begin
            expected_pipe <= expected_pipe << 1;
            strobe_pipe   <= strobe_pipe << 1;
            phase         <= phase + 2'd1;

            case (state)
                IDLE: begin
                    if (st_en_sync) begin
                        state       <= WAIT;
                        guard_count <= '0;
                        TEST        <= 1'b1;
                    end
                end

                WAIT: begin
                    if (zero_sync) begin
                        guard_count <= '0;
                    end else if (guard_count == GUARD_WIDTH'(GUARD_CLOCKS)) begin
                        state            <= RUN;
                        prbs             <= {prbs_next_bit, prbs[15:1]};
                        phase            <= '0;
                        bit_index        <= '0;
                        compare_count    <= '0;
                        error_count      <= '0;
                        ATT_ON           <= prbs_next_bit;
                        expected_pipe[0] <= prbs_next_bit;
                        strobe_pipe[0]   <= 1'b1;
                    end else begin
                        guard_count <= guard_count + 1'b1;
                    end
                end

                RUN: begin
                    if (load_bit) begin
                        prbs             <= {prbs_next_bit, prbs[15:1]};
                        bit_index        <= bit_index + 4'd1;
                        ATT_ON           <= prbs_next_bit;
                        expected_pipe[0] <= prbs_next_bit;
                        strobe_pipe[0]   <= 1'b1;
                    end else if (phase == 2'd3) begin
                        ATT_ON <= 1'b0;
                    end

                    if (compare_now) begin
                        compare_count <= compare_count + 4'd1;
                        error_count   <= error_count + COUNT_WIDTH'(disagree);
                    end

                    if (compare_now && compare_count == 4'd15) begin
                        state       <= REPORT;
                        phase       <= '0;
                        frame       <= {1'b1, error_count + COUNT_WIDTH'(disagree)};
                        frame_index <= '0;
                        ATT_ON      <= 1'b0;
                        ST_ERR      <= 1'b1;
                    end
                end

                REPORT: begin
                    if (phase == 2'd3) begin
                        frame       <= frame << 1;
                        frame_index <= frame_index + 3'd1;
                        ST_ERR      <= frame[FRAME_BITS-2];
                        if (frame_index == 3'(FRAME_BITS - 1)) begin
                            state   <= DONE;
                            ST_ERR  <= 1'b0;
                            ST_DONE <= 1'b1;
                            ST_PASS <= error_count == '0;
                        end
                    end
                end

                DONE: ;

                default: state <= IDLE;
            endcase

            // The tone must be off while the chain zeroes, so a new zeroing
            // in the middle of a run sends it back to wait for ZERO to fall.
            if (state == RUN && zero_sync) begin
                state         <= WAIT;
                guard_count   <= '0;
                prbs          <= SEED;
                expected_pipe <= '0;
                strobe_pipe   <= '0;
                ATT_ON        <= 1'b0;
                ST_ERR        <= 1'b0;
            end

            if (!st_en_sync) begin
                state         <= IDLE;
                prbs          <= SEED;
                expected_pipe <= '0;
                strobe_pipe   <= '0;
                ATT_ON        <= 1'b0;
                TEST          <= 1'b0;
                ST_DONE       <= 1'b0;
                ST_PASS       <= 1'b0;
                ST_ERR        <= 1'b0;
            end
        end
    end

endmodule
