// Start-up, lock, loss of lock, loss of reference and standby sequencer.
module ctrl_sequencer (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               standby_request,
    input  logic               band_override,

    // COUNT WINDOWS
    input  logic               window_done,
    input  logic signed [11:0] window_diff,
    input  logic               ref_stalled,
    input  logic               fb_running,
    input  logic               ref_recent,
    output logic               window_restart,

    // BAND SEARCH AND TRIM
    output logic               search_start,
    output logic               search_measured,
    input  logic               search_moved,
    input  logic               search_finished,
    input  logic               search_limit_end,
    output logic               trim_run,
    input  logic               trim_finished,

    input  logic               hold,              // synchronised HOLD

    // CORE CONTROLS AND FLAGS
    output logic               stby,
    output logic               gate_en,
    output logic               search,
    output logic               preset,
    output logic               freeze,
    output logic               arm,
    output logic               clr,
    output logic               lock,
    output logic               lol,
    output logic               lor,
    output logic               ready,
    output logic               band_fail
);

    // TIMES, in 20 ns cycles of clk
    // A timer loaded with N - 1 ends its state N cycles later.
    localparam logic [5:0] BIAS_SETTLE_CYCLES   = 6'd50;   // 1 us
    localparam logic [5:0] RING_START_CYCLES    = 6'd10;   // 200 ns
    localparam logic [5:0] BAND_SETTLE_CYCLES   = 6'd10;   // 200 ns, VCTRL and the synchronisers
    localparam logic [5:0] ICP_SETTLE_CYCLES    = 6'd2;
    localparam logic [5:0] RELEASE_GAP_CYCLES   = 6'd5;    // 100 ns from SEARCH to FREEZE
    localparam logic [5:0] STANDBY_CLOSE_CYCLES = 6'd2;    // gates to FREEZE and STBY
    localparam logic [5:0] REARM_CYCLES         = 6'd15;   // 300 ns to the gates and ARM

    // COUNTS
    localparam logic [3:0] LOCK_WINDOWS         = 4'd4;
    localparam logic signed [11:0] LOCK_TOLERANCE   = 12'sd1;  // counts a window
    localparam logic [3:0] LOCK_TIMEOUT_WINDOWS = 4'd12;
    localparam logic signed [12:0] LOL_SUM_LIMIT    = 13'sd3;  // counts summed over windows in lock
    localparam logic signed [11:0] RETURN_TOLERANCE = 12'sd2;  // counts in the window ending LOR

    typedef enum logic [4:0] {
        OFF,
        BIAS_WAIT,
        RING_START,
        SEARCH_SETTLE,
        SEARCH_MEASURE,
        RELEASE_SEARCH,
        RELEASE_FREEZE,
        ACQUIRE,
        TRIM,
        LOCKED,
        LOR_WAIT,
        STANDBY_CLOSE,
        STANDBY,
        WAKE,
        REARM,
        RELOCK,
        BAND_FAILED
    } sequencer_state_t;

    sequencer_state_t  state;
    logic [5:0]        timer;
    logic [3:0]        agree_windows;
    logic [3:0]        windows;
    logic signed [3:0] slip_sum;
    logic              guard;          // HOLD in the first window after a relock from LOR is LOL
    logic              was_locked;     // VCTRL on C1 belongs to a locked band
    logic              trim_done;

    // WINDOW RESULTS
    // A window that closes as it is restarted holds counts from before, so it is dropped.
    logic                window_valid;
    logic                within_lock;
    logic                within_return;
    logic signed [12:0]  slip_sum_next;
    logic                slip_lost;
    logic [3:0]          agree_next;
    logic [3:0]          windows_next;
    logic                lock_reached;
    logic                timed_out;

    assign window_valid  = window_done && !window_restart;
    assign within_lock   = window_diff >= -LOCK_TOLERANCE && window_diff <= LOCK_TOLERANCE;
    assign within_return = window_diff >= -RETURN_TOLERANCE && window_diff <= RETURN_TOLERANCE;
    assign slip_sum_next = 13'(slip_sum) + 13'(window_diff);
    assign slip_lost     = slip_sum_next >= LOL_SUM_LIMIT || slip_sum_next <= -LOL_SUM_LIMIT;
    assign agree_next    = within_lock ? agree_windows + 4'd1 : 4'd0;
    assign windows_next  = windows + 4'd1;
    assign lock_reached  = agree_next >= LOCK_WINDOWS;
    assign timed_out     = windows_next >= LOCK_TIMEOUT_WINDOWS;

    // EVENTS, by state
    logic ring_running;
    logic locked_state;
    logic reference_lost;
    logic armed_hold;
    logic go_standby;
    logic go_lor;
    logic go_lol;
    logic go_fail;

    assign ring_running = state == SEARCH_SETTLE || state == SEARCH_MEASURE
                          || state == RELEASE_SEARCH || state == RELEASE_FREEZE
                          || state == ACQUIRE || state == TRIM || state == LOCKED
                          || state == REARM || state == RELOCK;
    assign locked_state = state == TRIM || state == LOCKED || state == RELOCK;
    assign reference_lost = ref_stalled && fb_running;
    assign armed_hold     = hold && arm;

    assign go_standby = standby_request
                        && (ring_running || state == RING_START || state == LOR_WAIT);
    assign go_lor     = ring_running && (reference_lost || (armed_hold && !guard));
    assign go_lol     = (locked_state && armed_hold && guard)
                        || (locked_state && window_valid && slip_lost)
                        || (state == RELOCK && window_valid && timed_out && !lock_reached)
                        || (state == ACQUIRE && window_valid && timed_out && !lock_reached
                            && !search_limit_end)
                        || (state == LOR_WAIT && window_valid && was_locked && !within_return);
    assign go_fail    = state == ACQUIRE && window_valid && timed_out && !lock_reached
                        && search_limit_end;

    assign search_measured = state == SEARCH_MEASURE && window_valid;
    assign trim_run        = state == TRIM;

    // IDLE STATE
    // Taken on reset and whenever ENABLE is cleared.
    task automatic clear_sequence();
        state          <= OFF;
        timer          <= '0;
        agree_windows  <= '0;
        windows        <= '0;
        slip_sum       <= '0;
        guard          <= 1'b0;
        was_locked     <= 1'b0;
        trim_done      <= 1'b0;
        window_restart <= 1'b0;
        search_start   <= 1'b0;
        stby           <= 1'b1;
        gate_en        <= 1'b0;
        search         <= 1'b1;
        preset         <= 1'b0;
        freeze         <= 1'b1;
        arm            <= 1'b0;
        clr            <= 1'b0;
        lock           <= 1'b0;
        lol            <= 1'b0;
        lor            <= 1'b0;
        ready          <= 1'b0;
        band_fail      <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clear_sequence();
        end else if (!enable) begin
            // DISABLE, gates first
            // The ring stops with some phases high, and a gate takes its enable only while its
            // own clock is low, so the gates close as on standby entry before STBY stops it.
            if (gate_en) begin
                gate_en <= 1'b0;
                ready   <= 1'b0;
                timer   <= STANDBY_CLOSE_CYCLES - 6'd1;
                state   <= STANDBY_CLOSE;
            end else if (state == STANDBY_CLOSE && timer != 6'd0) begin
                timer <= timer - 6'd1;
            end else begin
                clear_sequence();
            end
        end else begin
            window_restart <= 1'b0;
            search_start   <= 1'b0;
            preset         <= 1'b0;
            clr            <= 1'b0;
            if (timer != 6'd0)
                timer <= timer - 6'd1;
            if (window_valid)
                guard <= 1'b0;

            // STANDBY ENTRY, gates first
            if (go_standby) begin
                gate_en <= 1'b0;
                ready   <= 1'b0;
                timer   <= STANDBY_CLOSE_CYCLES - 6'd1;
                state   <= STANDBY_CLOSE;

            // LOSS OF REFERENCE
            // The pump is frozen and the ring runs on the held VCTRL; LOL and the search wait.
            end else if (go_lor) begin
                lor            <= 1'b1;
                freeze         <= 1'b1;
                arm            <= 1'b0;
                lock           <= 1'b0;
                ready          <= 1'b0;
                window_restart <= 1'b1;
                state          <= LOR_WAIT;

            // LOSS OF LOCK, a new band search
            end else if (go_lol) begin
                lol            <= 1'b1;
                lor            <= 1'b0;
                lock           <= 1'b0;
                ready          <= 1'b0;
                arm            <= 1'b0;
                gate_en        <= 1'b0;
                search         <= 1'b1;
                freeze         <= 1'b1;
                was_locked     <= 1'b0;
                trim_done      <= 1'b0;
                search_start   <= 1'b1;
                timer          <= BAND_SETTLE_CYCLES - 6'd1;
                state          <= SEARCH_SETTLE;

            // NO LOCK ON AN END BAND
            end else if (go_fail) begin
                band_fail <= 1'b1;
                search    <= 1'b1;
                freeze    <= 1'b1;
                state     <= BAND_FAILED;

            end else begin
                case (state)
                    OFF: begin
                        timer <= BIAS_SETTLE_CYCLES - 6'd1;
                        state <= BIAS_WAIT;
                    end

                    // START-UP
                    BIAS_WAIT: begin
                        if (timer == 6'd0) begin
                            stby  <= 1'b0;
                            timer <= RING_START_CYCLES - 6'd1;
                            state <= RING_START;
                        end
                    end

                    RING_START: begin
                        if (timer == 6'd0) begin
                            was_locked   <= 1'b0;
                            trim_done    <= 1'b0;
                            search_start <= 1'b1;
                            timer        <= BAND_SETTLE_CYCLES - 6'd1;
                            state        <= SEARCH_SETTLE;
                        end
                    end

                    // BAND SEARCH, skipped when BAND is overridden
                    SEARCH_SETTLE: begin
                        if (timer == 6'd0) begin
                            if (band_override) begin
                                timer <= ICP_SETTLE_CYCLES - 6'd1;
                                state <= RELEASE_SEARCH;
                            end else begin
                                window_restart <= 1'b1;
                                state          <= SEARCH_MEASURE;
                            end
                        end
                    end

                    SEARCH_MEASURE: begin
                        if (search_moved) begin
                            timer <= BAND_SETTLE_CYCLES - 6'd1;
                            state <= SEARCH_SETTLE;
                        end else if (search_finished) begin
                            timer <= ICP_SETTLE_CYCLES - 6'd1;
                            state <= RELEASE_SEARCH;
                        end
                    end

                    // ICP FROM THE TABLE, THEN SEARCH AND FREEZE RELEASED
                    RELEASE_SEARCH: begin
                        if (timer == 6'd0) begin
                            search <= 1'b0;
                            timer  <= RELEASE_GAP_CYCLES - 6'd1;
                            state  <= RELEASE_FREEZE;
                        end
                    end

                    RELEASE_FREEZE: begin
                        if (timer == 6'd0) begin
                            freeze         <= 1'b0;
                            window_restart <= 1'b1;
                            agree_windows  <= '0;
                            windows        <= '0;
                            state          <= ACQUIRE;
                        end
                    end

                    // LOCK, the gates open for the trim
                    ACQUIRE: begin
                        if (window_valid) begin
                            agree_windows <= agree_next;
                            windows       <= windows_next;
                            if (lock_reached) begin
                                lock       <= 1'b1;
                                lol        <= 1'b0;
                                arm        <= 1'b1;
                                gate_en    <= 1'b1;
                                was_locked <= 1'b1;
                                slip_sum   <= '0;
                                ready      <= trim_done;
                                if (trim_done)
                                    state <= LOCKED;
                                else
                                    state <= TRIM;
                            end
                        end
                    end

                    TRIM: begin
                        if (window_valid)
                            slip_sum <= 4'(slip_sum_next);
                        if (trim_finished) begin
                            trim_done <= 1'b1;
                            ready     <= 1'b1;
                            state     <= LOCKED;
                        end
                    end

                    LOCKED: begin
                        if (window_valid)
                            slip_sum <= 4'(slip_sum_next);
                    end

                    // REFERENCE BACK FOR A WHOLE WINDOW
                    LOR_WAIT: begin
                        if (window_valid) begin
                            lor            <= 1'b0;
                            window_restart <= 1'b1;
                            if (was_locked) begin
                                clr           <= 1'b1;
                                freeze        <= 1'b0;
                                guard         <= 1'b1;
                                slip_sum      <= '0;
                                agree_windows <= '0;
                                windows       <= '0;
                                timer         <= REARM_CYCLES - 6'd1;
                                state         <= REARM;
                            end else begin
                                search       <= 1'b1;
                                gate_en      <= 1'b0;
                                search_start <= 1'b1;
                                timer        <= BAND_SETTLE_CYCLES - 6'd1;
                                state        <= SEARCH_SETTLE;
                            end
                        end
                    end

                    // STANDBY, codes kept and REF_DIV watched
                    STANDBY_CLOSE: begin
                        if (timer == 6'd0) begin
                            freeze <= 1'b1;
                            stby   <= 1'b1;
                            arm    <= 1'b0;
                            lock   <= 1'b0;
                            state  <= STANDBY;
                        end
                    end

                    STANDBY: begin
                        if (ref_stalled)
                            lor <= 1'b1;
                        else if (window_valid)
                            lor <= 1'b0;
                        if (!standby_request) begin
                            stby <= 1'b0;
                            if (was_locked) begin
                                preset <= 1'b1;
                                state  <= WAKE;
                            end else begin
                                lor    <= 1'b0;
                                search <= 1'b1;
                                timer  <= RING_START_CYCLES - 6'd1;
                                state  <= RING_START;
                            end
                        end
                    end

                    // LEAVING STANDBY
                    // FREEZE stays unless REF_DIV counted in the last 100 ns, so a reference
                    // that stopped low cannot pull VCTRL before LOR is raised.
                    WAKE: begin
                        window_restart <= 1'b1;
                        if (ref_recent && !lor) begin
                            freeze        <= 1'b0;
                            slip_sum      <= '0;
                            agree_windows <= '0;
                            windows       <= '0;
                            timer         <= REARM_CYCLES - 6'd2;   // STBY fell a cycle ago
                            state         <= REARM;
                        end else begin
                            lor   <= 1'b1;
                            state <= LOR_WAIT;
                        end
                    end

                    REARM: begin
                        if (timer == 6'd0) begin
                            gate_en <= 1'b1;
                            arm     <= 1'b1;
                            ready   <= trim_done;
                            state   <= RELOCK;
                        end
                    end

                    // LOCK CONFIRMED AFTER A RELOCK
                    RELOCK: begin
                        if (window_valid) begin
                            slip_sum      <= 4'(slip_sum_next);
                            agree_windows <= agree_next;
                            windows       <= windows_next;
                            if (lock_reached) begin
                                lock  <= 1'b1;
                                lol   <= 1'b0;
                                if (trim_done)
                                    state <= LOCKED;
                                else
                                    state <= TRIM;
                            end
                        end
                    end

                    default: begin
                        search <= 1'b1;
                        freeze <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
