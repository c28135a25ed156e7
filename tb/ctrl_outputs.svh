// Outputs of chequad_ctrl and the device under test, for the logic's testbenches.
    logic [15:0] reg_rdata;
    logic [5:0]  band;
    logic [2:0]  icp;
    logic [5:0]  trim_i, trim_q, trim_ib, trim_qb;
    logic        stby, gate_en, search, preset, freeze, arm, clr;
    logic [1:0]  qed_sel;
    logic        qed_chop, qed_rst, cmp_clk;
    logic        ready, lock, lol, lor, band_fail, trim_fail;

    chequad_ctrl dut (.*);
