// Windowed comparison of the synchronised REF_DIV and FB_DIV counts.
module count_window (
    input  logic               clk,
    input  logic               reset_n,
    input  logic [5:0]         ref_gray,       // synchronised REF_DIV count
    input  logic [5:0]         fb_gray,        // synchronised FB_DIV count
    input  logic               restart,        // drop the window in progress
    output logic               window_done,    // one cycle, window_diff valid
    output logic signed [11:0] window_diff,    // FB_DIV minus REF_DIV counts
    output logic [8:0]         window_cycles,  // clk cycles the window took, 128 (800 MHz) to 205 (500 MHz)
    output logic               ref_stalled,    // no REF_DIV count for REF_STALL_CYCLES
    output logic               fb_running,     // FB_DIV counted since REF_DIV last did
    output logic               ref_recent      // REF_DIV counted in the last 100 ns
);

    localparam int WINDOW_COUNTS     = 128;  // REF_DIV counts a window, 2.6 to 4.1 us
    localparam int REF_STALL_CYCLES  = 10;   // 200 ns, six REF_DIV periods at 500 MHz
    localparam int REF_RECENT_CYCLES = 5;    // 100 ns
    localparam int FB_RUNNING_COUNTS = 2;
    localparam logic [9:0] FB_TOTAL_MAX = 10'h3FF;
    localparam logic [8:0] CYCLES_MAX   = 9'h1FF;

    function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
        logic [5:0] binary;
        binary[5] = gray[5];
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        return binary;
    endfunction

    // COUNT STEPS
    // The counters advance at most three counts a clock cycle, far inside the 64 of their range.
    logic [5:0] ref_count, fb_count;
    logic [5:0] ref_previous, fb_previous;
    logic [5:0] ref_step, fb_step;

    assign ref_count = gray_to_binary(ref_gray);
    assign fb_count  = gray_to_binary(fb_gray);
    assign ref_step  = ref_count - ref_previous;
    assign fb_step   = fb_count - fb_previous;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ref_previous <= '0;
            fb_previous  <= '0;
        end else begin
            ref_previous <= ref_count;
            fb_previous  <= fb_count;
        end
    end

    // REFERENCE ACTIVITY
    logic [3:0] ref_idle_cycles;
    logic [1:0] fb_since_ref;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ref_idle_cycles <= '0;
            fb_since_ref    <= '0;
        end else if (ref_step != 6'd0) begin
            ref_idle_cycles <= '0;
            fb_since_ref    <= '0;
        end else begin
            if (ref_idle_cycles < 4'(REF_STALL_CYCLES))
                ref_idle_cycles <= ref_idle_cycles + 4'd1;
            if (fb_step != 6'd0 && fb_since_ref != 2'd3)
                fb_since_ref <= fb_since_ref + 2'd1;
        end
    end

    assign ref_stalled = ref_idle_cycles >= 4'(REF_STALL_CYCLES);
    assign fb_running  = fb_since_ref >= 2'(FB_RUNNING_COUNTS);
    assign ref_recent  = ref_idle_cycles < 4'(REF_RECENT_CYCLES);

    // WINDOW
    // Windows follow each other with no gap, so their differences add up to the phase slip.
    // A stalled reference restarts the window, so that only a whole one is ever compared.
    // A window is 2048 reference periods, so its length in 20 ns cycles is 102400 over fref in MHz.
    logic [7:0] ref_total;
    logic [9:0] fb_total;
    logic [8:0] cycle_total;
    logic [8:0] ref_total_next;
    logic [10:0] fb_total_next;

    assign ref_total_next = {1'b0, ref_total} + {3'b0, ref_step};
    assign fb_total_next  = {1'b0, fb_total} + {5'b0, fb_step};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ref_total     <= '0;
            fb_total      <= '0;
            cycle_total   <= '0;
            window_done   <= 1'b0;
            window_diff   <= '0;
            window_cycles <= '0;
        end else begin
            window_done <= 1'b0;
            if (restart || ref_stalled) begin
                ref_total   <= '0;
                fb_total    <= '0;
                cycle_total <= '0;
            end else if (ref_total_next >= 9'(WINDOW_COUNTS)) begin
                window_done   <= 1'b1;
                window_diff   <= $signed({1'b0, fb_total_next}) - $signed({3'b0, ref_total_next});
                window_cycles <= cycle_total == CYCLES_MAX ? CYCLES_MAX : cycle_total + 9'd1;
                ref_total     <= '0;
                fb_total      <= '0;
                cycle_total   <= '0;
            end else begin
                ref_total   <= ref_total_next[7:0];
                fb_total    <= fb_total_next > {1'b0, FB_TOTAL_MAX} ? FB_TOTAL_MAX
                                                                    : fb_total_next[9:0];
                cycle_total <= cycle_total == CYCLES_MAX ? CYCLES_MAX : cycle_total + 9'd1;
            end
        end
    end

endmodule
