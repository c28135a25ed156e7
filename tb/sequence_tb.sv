// Sequences of chequad_ctrl against a behavioural loop, comparator and hold latch.
`timescale 1ns / 1ps

module sequence_tb;

    // RING BANDS, geometric from 292 to 1133 MHz as at tt, each tuned 6% either way by VCTRL
    localparam real LOWEST_MHZ  = 292.0;
    localparam real HIGHEST_MHZ = 1133.0;
    localparam real TUNING      = 0.06;

    function automatic real band_mhz(input int code);
        return LOWEST_MHZ * ((HIGHEST_MHZ / LOWEST_MHZ) ** (code / 63.0));
    endfunction

    logic        clk = 1'b0, rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic        ref_div = 1'b0, fb_div, cmp_out = 1'b0, hold;
    `include "ctrl_outputs.svh"

    always #10 clk = !clk;

    // REFERENCE
    real reference_mhz = 625.0;
    bit  reference_on = 1'b1;
    real last_reference_edge = 0.0;

    always begin
        if (reference_on) begin
            #(8000.0 / reference_mhz);
            if (reference_on) begin
                ref_div = !ref_div;
                last_reference_edge = $realtime;
            end
        end else begin
            @(posedge reference_on);
        end
    end

    // LOOP
    // In its band's tuning range and released, the ring follows the reference exactly; frozen
    // or held, it keeps its last frequency; searching, it runs at its band's centre.
    real slip = 0.0;
    real held_mhz = 625.0;
    logic following;
    logic in_range;
    logic fb_free = 1'b0;
    logic fb_follow = 1'b0;

    assign in_range  = reference_mhz > band_mhz(band) * (1.0 - TUNING)
                       && reference_mhz < band_mhz(band) * (1.0 + TUNING);
    assign following = !stby && !freeze && !search && reference_on && in_range && slip == 0.0;

    function automatic real ring_mhz();
        if (search)
            return band_mhz(band);
        else if (freeze || hold || !reference_on)
            return held_mhz;
        else if (slip != 0.0)
            return reference_mhz * (1.0 + slip);
        else if (reference_mhz > band_mhz(band))
            return band_mhz(band) * (1.0 + TUNING);
        else
            return band_mhz(band) * (1.0 - TUNING);
    endfunction

    always @(ref_div) fb_follow <= #1 ref_div;

    always begin
        if (stby || following) begin
            @(stby or following);
        end else begin
            #(8000.0 / ring_mhz()) fb_free = !fb_free;
        end
    end

    always @(posedge clk) begin
        if (following)
            held_mhz = reference_mhz;
        else if (!freeze && !stby && !hold && reference_on)
            held_mhz = ring_mhz();
    end

    assign fb_div = following ? fb_follow : fb_free;

    // HOLD LATCH, armed: a missing reference, or a ring half as fast again
    bit false_hold = 1'b0;

    assign #2 hold = arm && (!reference_on || false_hold
                             || (!following && held_mhz > 1.45 * reference_mhz));

    // EDGE-SPACING DETECTOR AND COMPARATOR
    // Each edge has a code that nulls its test; the comparator adds its offset to qed's output.
    real target_ib = 20.3, target_q = 41.6, target_qb = 27.2, target_i = 33.4;
    real offset_lsb = 3.0;
    real error_lsb;

    always @(posedge cmp_clk) begin
        case (qed_sel)
            2'd0:    error_lsb = trim_ib - target_ib;
            2'd1:    error_lsb = trim_q - target_q;
            2'd2:    error_lsb = trim_qb - target_qb;
            default: error_lsb = trim_i - target_i;
        endcase
        cmp_out <= #1 ((qed_chop ? -error_lsb : error_lsb) + offset_lsb) > 0.0;
    end

    // SETTLING BEFORE EACH STROBE
    real last_change = 0.0;
    real shortest_settle = 1.0e9;

    always @(trim_i or trim_q or trim_ib or trim_qb or qed_sel or qed_chop or negedge qed_rst)
        last_change = $realtime;
    always @(posedge cmp_clk)
        if ($realtime - last_change < shortest_settle)
            shortest_settle = $realtime - last_change;

    // CHECKS
    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (condition) begin
            $display("pass %s", what);
        end else begin
            failures++;
            $display("FAIL %s (at %0.0f ns)", what, $realtime);
        end
    endtask

    task automatic report();
        $display("sequence_checks = %0d", checks);
        $display("sequence_failures = %0d", failures);
        $finish;
    endtask

    // RUN LIMIT
    // An edge that never comes (a fork waiting on it) ends the bench here as one more failure.
    // The limit is above the sum of every time-out below, so it cuts no wait that has one.
    localparam real RUN_LIMIT_NS = 3.0e6;

    initial begin
        #(RUN_LIMIT_NS);
        check(1'b0, "sequence ended within the run limit");
        report();
    end

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk);
        reg_addr = address;
        #1 value = reg_rdata;
    endtask

    // Waits for a condition with a time-out in ns, and says whether it came.
    `define WAIT_FOR(condition, limit_ns) \
        came = 1'b0; \
        fork \
            begin wait (condition); came = 1'b1; end \
            begin #(limit_ns); end \
        join_any \
        disable fork;

    task automatic start_up(input real mhz);
        reference_mhz = mhz;
        reference_on  = 1'b1;
        slip          = 0.0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        write_register(4'd0, 16'h0001);
    endtask

    function automatic bit near(input int code, input real target);
        return code >= $floor(target) - 1 && code <= $ceil(target) + 1;
    endfunction

    bit          came;
    real         mark, gate_time, stby_time, freeze_time, arm_time;
    logic [15:0] value;
    int          band_before;
    bit          lor_seen, lol_seen;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // START-UP AT 625 MHZ, TRIMMED
        start_up(625.0);
        `WAIT_FOR(lock, 150000)
        check(came, "start-up: LOCK within 150 us");
        #25;
        check(gate_en && arm, "start-up: gates open and ARM set at LOCK");
        check(!ready, "start-up: READY waits for the trim");
        `WAIT_FOR(ready, 50000)
        check(came, "start-up: READY after the trim");
        check(!trim_fail, "start-up: TRIM_FAIL clear");
        check(near(trim_ib, target_ib) && near(trim_q, target_q) && near(trim_qb, target_qb),
              $sformatf("start-up: trim codes IB %0d Q %0d QB %0d near their nulls", trim_ib, trim_q, trim_qb));
        check(trim_i == 32, "start-up: I back on its base code after the check");
        check(shortest_settle >= 150.0,
              $sformatf("start-up: %0.0f ns of settling before every strobe", shortest_settle));
        check(qed_rst, "start-up: qed held in reset after the trim");
        read_register(4'd14, value);
        check(near(value[13:8], target_i), $sformatf("start-up: check found I's null at %0d", value[13:8]));

        // STANDBY ENTERED AND LEFT
        band_before = band;
        lor_seen = 1'b0;
        fork
            begin
                write_register(4'd0, 16'h0003);
                @(negedge gate_en);
                gate_time = $realtime;
                @(posedge stby);
                stby_time = $realtime;
                check(freeze && !arm && stby_time - gate_time > 39.0 && stby_time - gate_time < 41.0,
                      $sformatf("standby: FREEZE and STBY %0.0f ns after the gates, ARM cleared", stby_time - gate_time));
                #5000;
                check(band == band_before && trim_ib != 32, "standby: codes kept");
                write_register(4'd0, 16'h0001);
                @(negedge stby);
                stby_time = $realtime;
                #1 check(preset, "standby exit: PRESET with STBY released");
                #20;
                check(!preset && !freeze, "standby exit: PRESET for one cycle, then FREEZE released");
                @(posedge gate_en);
                gate_time = $realtime - stby_time;
                check(arm && gate_time > 299.0 && gate_time < 301.0,
                      $sformatf("standby exit: gates and ARM %0.0f ns after STBY", gate_time));
                check(ready, "standby exit: READY with the gates");
                `WAIT_FOR(lock, 30000)
                check(came && !lol, "standby exit: LOCK confirmed, no LOL");
            end
            begin
                @(posedge lor);
                lor_seen = 1'b1;
            end
        join_any
        disable fork;
        check(!lor_seen && !lor, "standby: no LOR");

        // REFERENCE LOST IN LOCK, 20 US
        #2000;
        band_before = band;
        lol_seen = 1'b0;
        reference_on = 1'b0;
        mark = $realtime;
        fork
            begin
                @(posedge lor);
                check($realtime - last_reference_edge < 1000.0,
                      $sformatf("loss of reference: LOR %0.0f ns after the last edge", $realtime - last_reference_edge));
                #100 check(freeze && !arm, "loss of reference: FREEZE set, ARM cleared");
                #20000;
                check(lor && band == band_before, "loss of reference: LOR held, band kept for 20 us");
                reference_on = 1'b1;
                @(negedge lor);
                check(!freeze, "reference back: LOR cleared, FREEZE released");
                @(posedge arm);
                `WAIT_FOR(lock, 30000)
                check(came && gate_en, "reference back: relocked");
            end
            begin
                @(posedge lol);
                lol_seen = 1'b1;
            end
        join_any
        disable fork;
        check(!lol_seen, "loss of reference: no LOL");

        // HOLD IN THE FIRST WINDOW AFTER A RELOCK
        #2000;
        reference_on = 1'b0;
        `WAIT_FOR(lor, 2000)
        #5000;
        reference_on = 1'b1;
        `WAIT_FOR(arm, 20000)
        #1000;
        false_hold = 1'b1;
        #100;
        false_hold = 1'b0;
        #200;
        check(lol && !lor && search, "HOLD after a relock: LOL and the band search, not LOR");
        `WAIT_FOR(ready, 200000)
        check(came, "HOLD after a relock: READY again");

        // A SLIP OF 1% IN LOCK
        #2000;
        slip = -0.01;
        mark = $realtime;
        `WAIT_FOR(lol, 13200)
        check(came, $sformatf("1%% slip: LOL after %0.0f ns, within four windows of 3.3 us", $realtime - mark));
        slip = 0.0;
        `WAIT_FOR(lock, 150000)
        check(came, "1% slip: locked again after a new search");

        // REFERENCE STEPPED FROM 800 TO 500 MHZ IN LOCK
        start_up(800.0);
        `WAIT_FOR(ready, 200000)
        check(came, "800 MHz: READY");
        band_before = band;
        reference_mhz = 500.0;
        mark = $realtime;
        `WAIT_FOR(lol, 50000)
        check(came, $sformatf("800 to 500 MHz: LOL after %0.0f ns", $realtime - mark));
        `WAIT_FOR(lock, 100000)
        check(came && band != band_before && band_mhz(band) * (1.0 - TUNING) < 500.0
              && band_mhz(band) * (1.0 + TUNING) > 500.0,
              $sformatf("800 to 500 MHz: locked on band %0d (was %0d)", band, band_before));

        // REFERENCE LOST DURING STANDBY
        `WAIT_FOR(ready, 50000)
        write_register(4'd0, 16'h0003);
        #2000;
        reference_on = 1'b0;
        #2000;
        write_register(4'd0, 16'h0001);
        @(negedge stby);
        #50;
        check(lor && freeze && !gate_en && !arm, "reference lost in standby: LOR at exit, FREEZE kept");
        reference_on = 1'b1;
        `WAIT_FOR(lock, 40000)
        check(came && !lor && gate_en, "reference lost in standby: relocked on its return");

        // REFERENCE LOST DURING THE BAND SEARCH, HOLD disarmed
        start_up(625.0);
        #8000;
        check(search && !arm, "search: under way, HOLD disarmed");
        reference_on = 1'b0;
        `WAIT_FOR(lor, 2000)
        check(came && $realtime - last_reference_edge < 1000.0,
              $sformatf("loss of reference in the search: LOR %0.0f ns after the last edge", $realtime - last_reference_edge));
        #10000;
        reference_on = 1'b1;
        `WAIT_FOR(lock, 150000)
        check(came && !lor && !lol, "loss of reference in the search: locked after its return");

        // EDGE ERROR BEYOND THE TRIM RANGE
        target_q = 75.0;
        start_up(625.0);
        `WAIT_FOR(ready, 200000)
        check(came && trim_fail, "trim beyond range: READY with TRIM_FAIL");
        target_q = 41.6;

        // REFERENCE ABOVE THE TOP BAND
        start_up(band_mhz(63) * 1.10);
        `WAIT_FOR(band_fail, 200000)
        check(came && band == 63 && search && freeze && !lock,
              "reference above the range: BAND_FAIL on band 63");

        // REFERENCE JUST ABOVE BAND 63 BUT IN ITS TUNING RANGE
        start_up(band_mhz(63) * 1.03);
        `WAIT_FOR(lock, 200000)
        check(came && band == 63 && !band_fail, "end band in tuning range: LOCK, BAND_FAIL clear");

        // ENABLE CLEARED WITH THE GATES OPEN
        `WAIT_FOR(ready, 50000)
        came = 1'b0;
        fork
            begin
                write_register(4'd0, 16'h0000);
                @(negedge gate_en);
                gate_time = $realtime;
                @(posedge stby);
                came = 1'b1;
                check($realtime - gate_time > 39.0,
                      $sformatf("disable: STBY %0.0f ns after the gates", $realtime - gate_time));
            end
            begin
                #2000;
            end
        join_any
        disable fork;
        check(came, "disable: gates closed and STBY raised within 2 us");

        report();
    end

endmodule
