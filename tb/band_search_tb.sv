// Band search of chequad_ctrl against a behavioural ring of known bands.
`timescale 1ns / 1ps

module band_search_tb;

    // RING BANDS, geometric from 292 to 1133 MHz as at tt
    localparam real LOWEST_MHZ  = 292.0;
    localparam real HIGHEST_MHZ = 1133.0;

    function automatic real band_mhz(input int code);
        return LOWEST_MHZ * ((HIGHEST_MHZ / LOWEST_MHZ) ** (code / 63.0));
    endfunction

    logic        clk = 1'b0, rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic        ref_div = 1'b0, fb_div = 1'b0, cmp_out = 1'b0, hold = 1'b0;
    `include "ctrl_outputs.svh"

    always #10 clk = !clk;

    // DIVIDED CLOCKS
    // FB_DIV follows the band at once; the ring is stopped while STBY is high.
    real reference_mhz = 625.0;

    always begin
        #(8000.0 / reference_mhz) ref_div = !ref_div;
    end

    always begin
        if (stby) begin
            @(negedge stby);
        end else begin
            #(8000.0 / band_mhz(band)) fb_div = !fb_div;
        end
    end

    // CASES
    int failures = 0;
    int cases = 0;

    // An expected limit of -1 accepts either, where one count decides it.
    task automatic run_case(input real mhz, input int expected_band, input int expected_limit);
        logic [15:0] result;
        int          found_band;
        int          compares;
        bit          limit;
        bit          timed_out;

        reference_mhz = mhz;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        reg_addr  = 4'd0;
        reg_wdata = 16'h0001;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;

        // The search ends when SEARCH is released; twelve windows take under 60 us.
        timed_out = 1'b0;
        fork
            begin
                @(negedge search);
            end
            begin
                #100000;
                timed_out = 1'b1;
            end
        join_any
        disable fork;
        @(negedge clk);
        reg_addr   = 4'd12;
        #1 result  = reg_rdata;
        found_band = result[5:0];
        compares   = result[11:8];
        limit      = result[12];
        cases++;
        if (timed_out || found_band != expected_band || (expected_limit >= 0 && limit != expected_limit)
                || compares > 12
                || band != found_band) begin
            failures++;
            $display("FAIL reference %0.1f MHz: band %0d (pin %0d), limit %0d, %0d compares, timed out %0d; expected band %0d, limit %0d",
                     mhz, found_band, band, limit, compares, timed_out, expected_band, expected_limit);
        end else begin
            $display("pass reference %0.1f MHz: band %0d, limit %0d, %0d compares",
                     mhz, found_band, limit, compares);
        end
    endtask

    real step_ratio;

    initial begin
        step_ratio = band_mhz(1) / band_mhz(0) - 1.0;

        // EXACT BANDS, below and above the start band
        run_case(band_mhz(40), 40, 0);
        run_case(band_mhz(9), 9, 0);
        run_case(band_mhz(55), 55, 0);
        run_case(band_mhz(1), 1, 0);
        run_case(band_mhz(62), 62, 0);
        run_case(band_mhz(63), 63, -1);

        // BETWEEN TWO BANDS, the nearer wins
        run_case(band_mhz(23) * (1.0 + 0.25 * step_ratio), 23, 0);
        run_case(band_mhz(47) * (1.0 + 0.75 * step_ratio), 48, 0);

        // OUTSIDE THE RANGE, ended on a code limit
        run_case(band_mhz(63) * 1.05, 63, 1);
        run_case(band_mhz(0) * 0.95, 0, 1);

        $display("band_search_cases = %0d", cases);
        $display("band_search_failures = %0d", failures);
        $finish;
    end

endmodule
