// Step-halving search of the ring band on the windowed count difference.
module band_search (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               clear,          // back to the reset state
    input  logic               start,          // one cycle, search from START_BAND
    input  logic               measured,       // one cycle, window_diff of the present band
    input  logic signed [11:0] window_diff,    // FB_DIV minus REF_DIV counts
    output logic [5:0]         band,
    output logic               moved,          // one cycle, a new band to measure
    output logic               finished,       // one cycle, band holds the result
    output logic               limit_end,      // ended on 0 or 63 with the sign unchanged
    output logic [3:0]         compares
);

    localparam logic [5:0] START_BAND   = 6'd32;
    localparam logic [5:0] FIRST_STEP   = 6'd16;
    localparam logic [5:0] TOP_BAND     = 6'd63;
    localparam int         MAX_COMPARES = 12;

    logic               active;
    logic [5:0]         step;
    logic               have_previous;
    logic               previous_up;
    logic [5:0]         previous_band;
    logic [11:0]        previous_magnitude;

    // DECISION ON THE PRESENT WINDOW
    // A faster ring (FB_DIV ahead) needs a lower band, since frequency rises with the code.
    logic        going_up;
    logic        turned;
    logic [5:0]  step_now;
    logic [11:0] magnitude;
    logic        at_limit;
    logic        keep_previous;
    logic [6:0]  target_up;
    logic [6:0]  target_down;
    logic [3:0]  compares_next;

    assign going_up      = window_diff < 0;
    assign turned        = have_previous && (going_up != previous_up);
    assign step_now      = turned ? step >> 1 : step;
    assign magnitude     = going_up ? 12'(-window_diff) : 12'(window_diff);
    assign at_limit      = going_up ? band == TOP_BAND : band == 6'd0;
    assign keep_previous = have_previous && previous_magnitude < magnitude;
    assign target_up     = {1'b0, band} + {1'b0, step_now};
    assign target_down   = {1'b0, band} - {1'b0, step_now};
    assign compares_next = compares + 4'd1;

    // IDLE STATE
    // Taken on reset and on CLEAR.
    task automatic clear_search();
        active             <= 1'b0;
        band               <= START_BAND;
        step               <= FIRST_STEP;
        have_previous      <= 1'b0;
        previous_up        <= 1'b0;
        previous_band      <= START_BAND;
        previous_magnitude <= '0;
        moved              <= 1'b0;
        finished           <= 1'b0;
        limit_end          <= 1'b0;
        compares           <= '0;
    endtask

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clear_search();
        end else if (clear) begin
            clear_search();
        end else begin
            moved    <= 1'b0;
            finished <= 1'b0;

            if (start) begin
                active        <= 1'b1;
                band          <= START_BAND;
                step          <= FIRST_STEP;
                have_previous <= 1'b0;
                limit_end     <= 1'b0;
                compares      <= '0;
            end else if (active && measured) begin
                compares <= compares_next;

                // END OF THE SEARCH
                if (window_diff == 0) begin
                    active   <= 1'b0;
                    finished <= 1'b1;
                end else if (at_limit) begin
                    active    <= 1'b0;
                    finished  <= 1'b1;
                    limit_end <= 1'b1;
                end else if (step_now == 6'd0 || compares_next == 4'(MAX_COMPARES)) begin
                    active   <= 1'b0;
                    finished <= 1'b1;
                    if (keep_previous)
                        band <= previous_band;

                // NEXT BAND
                // A move clamped at either end counts as a change of direction.
                end else begin
                    moved              <= 1'b1;
                    have_previous      <= 1'b1;
                    previous_up        <= going_up;
                    previous_band      <= band;
                    previous_magnitude <= magnitude;
                    if (going_up && target_up > {1'b0, TOP_BAND}) begin
                        band <= TOP_BAND;
                        step <= step_now >> 1;
                    end else if (!going_up && target_down[6]) begin
                        band <= 6'd0;
                        step <= step_now >> 1;
                    end else begin
                        band <= going_up ? target_up[5:0] : target_down[5:0];
                        step <= step_now;
                    end
                end
            end
        end
    end

endmodule
