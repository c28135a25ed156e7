// Edge-spacing trim of IB, Q and QB by halving searches on the comparator's sign.
module edge_trim (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       clear,            // back to the reset state
    input  logic       run,              // trim while high; dropping it abandons a trim
    input  logic [7:0] settle_cycles,    // qed settling before each strobe, less one cycle
    input  logic [4:0] check_bound,      // largest offset of I's null code in the check
    input  logic       skip_ib,          // code overridden, its test is not run
    input  logic       skip_q,
    input  logic       skip_qb,
    input  logic [5:0] base_i,           // I's code outside the check
    input  logic       comparator,       // synchronised CMP_OUT
    output logic [5:0] code_i,
    output logic [5:0] code_q,
    output logic [5:0] code_ib,
    output logic [5:0] code_qb,
    output logic [1:0] qed_sel,
    output logic       qed_chop,
    output logic       qed_rst,
    output logic       cmp_clk,
    output logic       finished,         // one cycle at the end of a trim
    output logic       trim_fail,
    output logic [5:0] result_i,         // I's null code found by the check
    output logic [5:0] result_q,
    output logic [5:0] result_ib,
    output logic [5:0] result_qb
);

    localparam logic [5:0] MID_CODE       = 6'd32;
    localparam logic [7:0] QED_RST_CYCLES = 8'd3;
    localparam logic [7:0] READ_CYCLES    = 8'd3;   // two synchroniser flops and a margin
    localparam logic [1:0] TEST_IB        = 2'd0;   // I to IB against half a period
    localparam logic [1:0] TEST_Q         = 2'd1;   // I to Q against Q to IB
    localparam logic [1:0] TEST_QB        = 2'd2;   // Q to QB against half a period
    localparam logic [1:0] TEST_CHECK     = 2'd3;   // QB to I against I to Q

    typedef enum logic [2:0] {
        IDLE,
        RESET_QED,
        SETTLE,
        STROBE,
        READ,
        DONE
    } trim_state_t;

    trim_state_t state;
    logic [1:0]  test;
    logic        pass_chop;      // CHOP of the search under way, taken by qed while RST is high
    logic [7:0]  timer;
    logic [5:0]  trial;
    logic [2:0]  bit_index;
    logic [5:0]  first_code;
    logic        first_failed;
    logic        seen_late;
    logic        seen_early;

    // DECISION
    // CMP_OUT is high, with CHOP low, when the test's first interval is the longer, that is when
    // the edge under trim is late: its code is lowered. CHOP swaps qed's sides and the meaning.
    logic       late;
    logic [5:0] decided;
    logic [5:0] next_trial;
    logic       one_sign;
    logic [5:0] mean;
    logic [5:0] offset;
    logic       pass_failed;

    assign late        = comparator ^ qed_chop;
    assign decided     = late ? trial & ~(6'd1 << bit_index) : trial;
    assign next_trial  = decided | (6'd1 << (bit_index - 3'd1));
    assign one_sign    = !((seen_late || late) && (seen_early || !late));
    assign mean        = 6'(({1'b0, first_code} + {1'b0, decided} + 7'd1) >> 1);
    assign offset      = mean > base_i ? mean - base_i : base_i - mean;
    assign pass_failed = one_sign || first_failed
                         || (test == TEST_CHECK && offset > {1'b0, check_bound});

    // NEXT TEST, overridden codes skipped
    function automatic logic [1:0] next_test(input logic [1:0] after, input logic from_start,
                                             input logic no_ib, input logic no_q,
                                             input logic no_qb);
        logic [1:0] candidate;
        candidate = from_start ? TEST_IB : after + 2'd1;
        if (candidate == TEST_IB && no_ib) candidate = TEST_Q;
        if (candidate == TEST_Q && no_q) candidate = TEST_QB;
        if (candidate == TEST_QB && no_qb) candidate = TEST_CHECK;
        return candidate;
    endfunction

    // CODES IN USE
    assign code_ib = (state != IDLE && state != DONE && test == TEST_IB) ? trial : result_ib;
    assign code_q  = (state != IDLE && state != DONE && test == TEST_Q) ? trial : result_q;
    assign code_qb = (state != IDLE && state != DONE && test == TEST_QB) ? trial : result_qb;
    assign code_i  = (state != IDLE && state != DONE && test == TEST_CHECK) ? trial : base_i;

    // IDLE STATE
    // Taken on reset and on CLEAR.
    task automatic clear_trim();
        state        <= IDLE;
        test         <= TEST_IB;
        pass_chop    <= 1'b0;
        timer        <= '0;
        trial        <= MID_CODE;
        bit_index    <= 3'd5;
        first_code   <= MID_CODE;
        first_failed <= 1'b0;
        seen_late    <= 1'b0;
        seen_early   <= 1'b0;
        qed_sel      <= TEST_IB;
        qed_chop     <= 1'b0;
        qed_rst      <= 1'b1;
        cmp_clk      <= 1'b0;
        finished     <= 1'b0;
        trim_fail    <= 1'b0;
        result_i     <= MID_CODE;
        result_q     <= MID_CODE;
        result_ib    <= MID_CODE;
        result_qb    <= MID_CODE;
    endtask

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clear_trim();
        end else if (clear) begin
            clear_trim();
        end else begin
            finished <= 1'b0;
            if (timer != 8'd0)
                timer <= timer - 8'd1;

            if (!run) begin
                state    <= IDLE;
                qed_sel  <= TEST_IB;
                qed_chop <= 1'b0;
                qed_rst  <= 1'b1;
                cmp_clk  <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        test       <= next_test(TEST_IB, 1'b1, skip_ib, skip_q, skip_qb);
                        trim_fail  <= 1'b0;
                        pass_chop  <= 1'b0;
                        qed_rst    <= 1'b1;
                        trial      <= MID_CODE;
                        bit_index  <= 3'd5;
                        seen_late  <= 1'b0;
                        seen_early <= 1'b0;
                        timer      <= QED_RST_CYCLES;
                        state      <= RESET_QED;
                    end

                    // SEL and CHOP move while RST is high
                    RESET_QED: begin
                        qed_sel  <= test;
                        qed_chop <= pass_chop;
                        if (timer == 8'd0) begin
                            qed_rst <= 1'b0;
                            timer   <= settle_cycles;
                            state   <= SETTLE;
                        end
                    end

                    SETTLE: begin
                        if (timer == 8'd0) begin
                            cmp_clk <= 1'b1;
                            state   <= STROBE;
                        end
                    end

                    STROBE: begin
                        cmp_clk <= 1'b0;
                        timer   <= READ_CYCLES;
                        state   <= READ;
                    end

                    READ: begin
                        if (timer == 8'd0) begin
                            seen_late  <= seen_late || late;
                            seen_early <= seen_early || !late;
                            if (bit_index != 3'd0) begin
                                trial     <= next_trial;
                                bit_index <= bit_index - 3'd1;
                                timer     <= settle_cycles;
                                state     <= SETTLE;

                            // END OF A PASS
                            // The mean of the two CHOP polarities cancels the comparator's offset.
                            end else if (!qed_chop) begin
                                first_code   <= decided;
                                first_failed <= one_sign;
                                pass_chop    <= 1'b1;
                                qed_rst      <= 1'b1;
                                trial        <= MID_CODE;
                                bit_index    <= 3'd5;
                                seen_late    <= 1'b0;
                                seen_early   <= 1'b0;
                                timer        <= QED_RST_CYCLES;
                                state        <= RESET_QED;
                            end else begin
                                trim_fail <= trim_fail || pass_failed;
                                case (test)
                                    TEST_IB: result_ib <= mean;
                                    TEST_Q:  result_q  <= mean;
                                    TEST_QB: result_qb <= mean;
                                    default: result_i  <= mean;
                                endcase
                                pass_chop  <= 1'b0;
                                qed_rst    <= 1'b1;
                                trial      <= MID_CODE;
                                bit_index  <= 3'd5;
                                seen_late  <= 1'b0;
                                seen_early <= 1'b0;
                                if (test == TEST_CHECK) begin
                                    finished <= 1'b1;
                                    qed_sel  <= TEST_IB;
                                    qed_chop <= 1'b0;
                                    state    <= DONE;
                                end else begin
                                    test  <= next_test(test, 1'b0, skip_ib, skip_q, skip_qb);
                                    timer <= QED_RST_CYCLES;
                                    state <= RESET_QED;
                                end
                            end
                        end
                    end

                    default: begin
                        qed_rst <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
