// Reset test of chequad_ctrl: output bits left unknown after reset, with inputs driven and unknown.
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 67;

    logic        clk, rst_n;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic        ref_div, fb_div, cmp_out, hold;
    `include "ctrl_outputs.svh"

    logic [OUTPUT_BITS-1:0] outputs;
    assign outputs = {reg_rdata, band, icp, trim_i, trim_q, trim_ib, trim_qb,
                      stby, gate_en, search, preset, freeze, arm, clr,
                      qed_sel, qed_chop, qed_rst, cmp_clk,
                      ready, lock, lol, lor, band_fail, trim_fail};

    // UNKNOWN BITS, accumulated over every check
    logic [OUTPUT_BITS-1:0] unknown_mask;
    int                     checks;

    task automatic check_outputs(input string phase);
        logic [OUTPUT_BITS-1:0] unknown_now;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            unknown_now[bit_index] = outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz;
        if (unknown_now != '0)
            $display("%t %s: unknown output bits %b", $realtime, phase, unknown_now);
        unknown_mask |= unknown_now;
        checks++;
    endtask

    // DRIVEN INPUTS
    // The divided clocks and the comparator run at rates unrelated to clk.
    logic driven;
    logic clock_drive, ref_drive, fb_drive, cmp_drive, hold_drive;
    logic [3:0]  addr_drive;
    logic [15:0] wdata_drive;
    logic        we_drive;

    initial begin
        clock_drive = 1'b0;
        forever #10 clock_drive = !clock_drive;
    end
    initial begin
        ref_drive = 1'b0;
        forever #12.8 ref_drive = !ref_drive;
    end
    initial begin
        fb_drive = 1'b0;
        forever #11.3 fb_drive = !fb_drive;
    end
    initial begin
        cmp_drive = 1'b0;
        forever #37 cmp_drive = !cmp_drive;
    end
    initial begin
        hold_drive = 1'b0;
        forever #113 hold_drive = !hold_drive;
    end

    always_comb begin
        clk       = driven ? clock_drive : 1'bx;
        ref_div   = driven ? ref_drive : 1'bx;
        fb_div    = driven ? fb_drive : 1'bx;
        cmp_out   = driven ? cmp_drive : 1'bx;
        hold      = driven ? hold_drive : 1'bx;
        reg_addr  = driven ? addr_drive : 4'bx;
        reg_wdata = driven ? wdata_drive : 16'bx;
        reg_we    = driven ? we_drive : 1'bx;
    end

    // BUS WRITE
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clock_drive);
        addr_drive  = address;
        wdata_drive = value;
        we_drive    = 1'b1;
        @(negedge clock_drive);
        we_drive    = 1'b0;
    endtask

    // Reads walk every address while the outputs are checked.
    task automatic run_and_check(input int cycles, input string phase);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clock_drive);
            addr_drive = 4'(cycle);
            #1 check_outputs(phase);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        unknown_mask = '0;
        checks       = 0;
        driven       = 1'b1;
        addr_drive   = 4'd0;
        wdata_drive  = 16'hFFFF;
        we_drive     = 1'b1;
        rst_n        = 1'b0;

        // RESET WITH EVERY INPUT DRIVEN, writes attempted during reset
        repeat (10) @(negedge clock_drive);
        check_outputs("reset, inputs driven");
        we_drive = 1'b0;
        @(negedge clock_drive);
        rst_n = 1'b1;
        run_and_check(50, "after reset, inputs driven");
        write_register(4'd0, 16'h0001);
        run_and_check(300, "running, inputs driven");

        // RESET WITH EVERY INPUT UNKNOWN
        rst_n  = 1'b0;
        driven = 1'b0;
        #200;
        check_outputs("reset, inputs unknown");
        #200;
        check_outputs("reset, inputs unknown");
        driven = 1'b1;
        repeat (3) @(negedge clock_drive);
        check_outputs("reset, inputs driven again");
        rst_n = 1'b1;
        run_and_check(50, "after reset, inputs driven again");
        write_register(4'd0, 16'h0001);
        run_and_check(300, "running, inputs driven again");

        $display("checks = %0d", checks);
        $display("x_outputs = %0d", $countones(unknown_mask));
        $display("reset_tb: finished");
        $finish;
    end

endmodule
