// Control logic of chequad: registers, start-up, band search, lock, standby and trim.
module chequad_ctrl (
    input  logic        clk,        // 50 MHz control clock
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic [3:0]  reg_addr,   // register bus, synchronous to clk
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,  // combinational read of reg_addr
    input  logic        ref_div,    // REF/16 from presc16 (asynchronous)
    input  logic        fb_div,     // FB/16 from presc16 (asynchronous)
    input  logic        cmp_out,    // comparator output (asynchronous)
    input  logic        hold,       // hold latch (asynchronous)
    output logic [5:0]  band,
    output logic [2:0]  icp,
    output logic [5:0]  trim_i, trim_q, trim_ib, trim_qb,
    output logic        stby, gate_en, search, preset, freeze, arm, clr,
    output logic [1:0]  qed_sel,
    output logic        qed_chop, qed_rst, cmp_clk,
    output logic        ready, lock, lol, lor, band_fail, trim_fail
);

    localparam logic [5:0] MID_CODE = 6'd32;

    // RESET
    // Asserted at once, released on clk, so that no flip-flop leaves reset on a late edge.
    logic reset_meta_n, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // DIVIDED-CLOCK COUNTERS AND SYNCHRONISERS
    logic [5:0] ref_gray, fb_gray;
    logic [5:0] ref_gray_sync, fb_gray_sync;
    logic       comparator, hold_sync;

    gray_counter ref_counter (.clock(ref_div), .reset_n(rst_n), .gray(ref_gray));
    gray_counter fb_counter  (.clock(fb_div),  .reset_n(rst_n), .gray(fb_gray));

    sync2 #(.WIDTH(6)) ref_sync (.clk, .reset_n, .async_in(ref_gray), .sync_out(ref_gray_sync));
    sync2 #(.WIDTH(6)) fb_sync  (.clk, .reset_n, .async_in(fb_gray),  .sync_out(fb_gray_sync));
    sync2 #(.WIDTH(2)) pin_sync (.clk, .reset_n, .async_in({cmp_out, hold}),
                                 .sync_out({comparator, hold_sync}));

    // REGISTERS
    // No register has a field in bit 15 of the write data.
    logic unused_wdata_top;
    assign unused_wdata_top = reg_wdata[15];

    logic        enable, standby;
    logic        override_band, override_icp, override_i, override_q, override_ib, override_qb;
    logic [5:0]  band_value, trim_i_value, trim_q_value, trim_ib_value, trim_qb_value;
    logic [2:0]  icp_value;
    logic [23:0] icp_table;
    logic [7:0]  settle_cycles;
    logic [4:0]  check_bound;
    logic        ready_flag, lock_flag, lol_flag, lor_flag, band_fail_flag, trim_fail_flag;
    logic [5:0]  search_band;
    logic [3:0]  search_compares;
    logic        search_limit_end;
    logic [2:0]  freq_bin;
    logic [5:0]  result_i, result_q, result_ib, result_qb;

    ctrl_registers registers (
        .clk, .reset_n, .reg_addr, .reg_wdata(reg_wdata[14:0]), .reg_we, .reg_rdata,
        .enable, .standby,
        .override_band, .override_icp, .override_i, .override_q, .override_ib, .override_qb,
        .band_value, .icp_value, .trim_i_value, .trim_q_value, .trim_ib_value, .trim_qb_value,
        .icp_table, .settle_cycles, .check_bound,
        .ready(ready_flag), .lock(lock_flag), .lol(lol_flag), .lor(lor_flag),
        .band_fail(band_fail_flag), .trim_fail(trim_fail_flag),
        .search_band, .search_compares, .search_limit_end, .freq_bin,
        .result_i, .result_q, .result_ib, .result_qb
    );

    // COUNT WINDOWS
    logic               window_restart, window_done;
    logic signed [11:0] window_diff;
    logic [8:0]         window_cycles;
    logic               ref_stalled, fb_running, ref_recent;

    count_window windows (
        .clk, .reset_n,
        .ref_gray(ref_gray_sync), .fb_gray(fb_gray_sync), .restart(window_restart),
        .window_done, .window_diff, .window_cycles, .ref_stalled, .fb_running, .ref_recent
    );

    // REFERENCE FREQUENCY BIN
    // The pump code comes from the reference's frequency, not from the band: one band runs at
    // different frequencies over the corners, and the loop's gain follows the frequency. A window
    // of at most 193, 182, 171, 161, 152, 143 or 135 cycles starts bins 1 to 7 (530.6, 562.6,
    // 598.8, 636.0, 673.7, 716.1 and 758.5 MHz, about 6% apart); below and above 500 to 800 MHz
    // the end bins hold. Each whole window measures it until LOCK, which keeps the pump code
    // still in lock; losing lock measures again.
    localparam logic [2:0] RESET_FREQ_BIN = 3'd3;  // 625 MHz, until the first window

    function automatic logic [2:0] frequency_bin(input logic [8:0] cycles);
        frequency_bin = 3'(int'(cycles <= 9'd193) + int'(cycles <= 9'd182) + int'(cycles <= 9'd171) +
                           int'(cycles <= 9'd161) + int'(cycles <= 9'd152) + int'(cycles <= 9'd143) +
                           int'(cycles <= 9'd135));
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            freq_bin <= RESET_FREQ_BIN;
        else if (window_done && !lock_flag)
            freq_bin <= frequency_bin(window_cycles);
    end

    // BAND SEARCH
    logic search_start, search_measured, search_moved, search_finished;

    band_search searcher (
        .clk, .reset_n, .clear(!enable),
        .start(search_start), .measured(search_measured), .window_diff,
        .band(search_band), .moved(search_moved), .finished(search_finished),
        .limit_end(search_limit_end), .compares(search_compares)
    );

    // TRIM
    logic       trim_run, trim_finished;
    logic [5:0] code_i, code_q, code_ib, code_qb;
    logic [1:0] trim_qed_sel;
    logic       trim_qed_chop, trim_qed_rst, trim_cmp_clk;

    edge_trim trimmer (
        .clk, .reset_n, .clear(!enable), .run(trim_run),
        .settle_cycles, .check_bound,
        .skip_ib(override_ib), .skip_q(override_q), .skip_qb(override_qb),
        .base_i(override_i ? trim_i_value : MID_CODE),
        .comparator,
        .code_i, .code_q, .code_ib, .code_qb,
        .qed_sel(trim_qed_sel), .qed_chop(trim_qed_chop), .qed_rst(trim_qed_rst),
        .cmp_clk(trim_cmp_clk),
        .finished(trim_finished), .trim_fail(trim_fail_flag),
        .result_i, .result_q, .result_ib, .result_qb
    );

    // SEQUENCER
    logic seq_stby, seq_gate_en, seq_search, seq_preset, seq_freeze, seq_arm, seq_clr;

    ctrl_sequencer sequencer (
        .clk, .reset_n, .enable, .standby_request(standby), .band_override(override_band),
        .window_done, .window_diff, .ref_stalled, .fb_running, .ref_recent, .window_restart,
        .search_start, .search_measured, .search_moved, .search_finished, .search_limit_end,
        .trim_run, .trim_finished,
        .hold(hold_sync),
        .stby(seq_stby), .gate_en(seq_gate_en), .search(seq_search), .preset(seq_preset),
        .freeze(seq_freeze), .arm(seq_arm), .clr(seq_clr),
        .lock(lock_flag), .lol(lol_flag), .lor(lor_flag), .ready(ready_flag),
        .band_fail(band_fail_flag)
    );

    // OUTPUT REGISTERS
    // Every pin into the analog core comes from a flip-flop, so none carries a glitch.
    logic [5:0] band_selected;
    logic [2:0] icp_entry;

    assign band_selected = override_band ? band_value : search_band;
    assign icp_entry     = 3'(icp_table >> (3 * freq_bin));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            band      <= MID_CODE;
            icp       <= 3'd4;
            trim_i    <= MID_CODE;
            trim_q    <= MID_CODE;
            trim_ib   <= MID_CODE;
            trim_qb   <= MID_CODE;
            stby      <= 1'b1;
            gate_en   <= 1'b0;
            search    <= 1'b1;
            preset    <= 1'b0;
            freeze    <= 1'b1;
            arm       <= 1'b0;
            clr       <= 1'b0;
            qed_sel   <= 2'd0;
            qed_chop  <= 1'b0;
            qed_rst   <= 1'b1;
            cmp_clk   <= 1'b0;
            ready     <= 1'b0;
            lock      <= 1'b0;
            lol       <= 1'b0;
            lor       <= 1'b0;
            band_fail <= 1'b0;
            trim_fail <= 1'b0;
        end else begin
            band      <= band_selected;
            icp       <= override_icp ? icp_value : icp_entry;
            trim_i    <= code_i;
            trim_q    <= override_q ? trim_q_value : code_q;
            trim_ib   <= override_ib ? trim_ib_value : code_ib;
            trim_qb   <= override_qb ? trim_qb_value : code_qb;
            stby      <= seq_stby;
            gate_en   <= seq_gate_en;
            search    <= seq_search;
            preset    <= seq_preset;
            freeze    <= seq_freeze;
            arm       <= seq_arm;
            clr       <= seq_clr;
            qed_sel   <= trim_qed_sel;
            qed_chop  <= trim_qed_chop;
            qed_rst   <= trim_qed_rst;
            cmp_clk   <= trim_cmp_clk;
            ready     <= ready_flag;
            lock      <= lock_flag;
            lol       <= lol_flag;
            lor       <= lor_flag;
            band_fail <= band_fail_flag;
            trim_fail <= trim_fail_flag;
        end
    end

endmodule
