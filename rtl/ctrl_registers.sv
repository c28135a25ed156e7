// Register block of the control logic on the synchronous register bus.
module ctrl_registers (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [3:0]  reg_addr,
    input  logic [14:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // MODE AND CODES
    output logic        enable,
    output logic        standby,
    output logic        override_band,
    output logic        override_icp,
    output logic        override_i,
    output logic        override_q,
    output logic        override_ib,
    output logic        override_qb,
    output logic [5:0]  band_value,
    output logic [2:0]  icp_value,
    output logic [5:0]  trim_i_value,
    output logic [5:0]  trim_q_value,
    output logic [5:0]  trim_ib_value,
    output logic [5:0]  trim_qb_value,
    output logic [23:0] icp_table,       // eight 3-bit entries, entry k (frequency bin k) at [3k+2:3k]
    output logic [7:0]  settle_cycles,
    output logic [4:0]  check_bound,

    // STATUS AND RESULTS
    input  logic        ready,
    input  logic        lock,
    input  logic        lol,
    input  logic        lor,
    input  logic        band_fail,
    input  logic        trim_fail,
    input  logic [5:0]  search_band,
    input  logic [3:0]  search_compares,
    input  logic        search_limit_end,
    input  logic [2:0]  freq_bin,
    input  logic [5:0]  result_i,
    input  logic [5:0]  result_q,
    input  logic [5:0]  result_ib,
    input  logic [5:0]  result_qb
);

    // ADDRESSES
    localparam logic [3:0] ADDR_CTRL           = 4'd0;
    localparam logic [3:0] ADDR_OVERRIDE       = 4'd1;
    localparam logic [3:0] ADDR_BAND           = 4'd2;
    localparam logic [3:0] ADDR_ICP            = 4'd3;
    localparam logic [3:0] ADDR_TRIM_I         = 4'd4;
    localparam logic [3:0] ADDR_TRIM_Q         = 4'd5;
    localparam logic [3:0] ADDR_TRIM_IB        = 4'd6;
    localparam logic [3:0] ADDR_TRIM_QB        = 4'd7;
    localparam logic [3:0] ADDR_ICP_TABLE_LOW  = 4'd8;
    localparam logic [3:0] ADDR_ICP_TABLE_HIGH = 4'd9;
    localparam logic [3:0] ADDR_TRIM_CONFIG    = 4'd10;
    localparam logic [3:0] ADDR_STATUS         = 4'd11;
    localparam logic [3:0] ADDR_SEARCH_RESULT  = 4'd12;
    localparam logic [3:0] ADDR_TRIM_RESULT_A  = 4'd13;
    localparam logic [3:0] ADDR_TRIM_RESULT_B  = 4'd14;

    // RESET VALUES
    // The ICP table has one entry for each frequency bin of the reference (chequad_ctrl); its
    // reset values were chosen in the loop model at tt, ss, ff and at ss, -40 C and ff, 125 C,
    // 1.71 V (doc/logic.rst).
    localparam logic [5:0]  RESET_BAND           = 6'd32;
    localparam logic [2:0]  RESET_ICP            = 3'd4;
    localparam logic [5:0]  RESET_TRIM           = 6'd32;
    localparam logic [11:0] RESET_ICP_TABLE_LOW  = 12'o2334;  // entries 3 to 0, reads 0x2334
    localparam logic [11:0] RESET_ICP_TABLE_HIGH = 12'o0011;  // entries 7 to 4, reads 0x0011
    localparam logic [7:0]  RESET_SETTLE         = 8'd10;     // 220 ns from a change to the strobe
    localparam logic [4:0]  RESET_CHECK_BOUND    = 5'd4;

    logic [5:0]  overrides;
    logic [11:0] table_low;
    logic [11:0] table_high;
    logic [15:0] table_low_read;
    logic [15:0] table_high_read;
    logic [11:0] table_write;

    assign {override_qb, override_ib, override_q, override_i, override_icp, override_band} =
        overrides;
    assign icp_table = {table_high, table_low};

    // ICP TABLE, one entry a hexadecimal digit on the bus
    assign table_write     = {reg_wdata[14:12], reg_wdata[10:8], reg_wdata[6:4], reg_wdata[2:0]};
    assign table_low_read  = {1'b0, table_low[11:9], 1'b0, table_low[8:6],
                              1'b0, table_low[5:3], 1'b0, table_low[2:0]};
    assign table_high_read = {1'b0, table_high[11:9], 1'b0, table_high[8:6],
                              1'b0, table_high[5:3], 1'b0, table_high[2:0]};

    // WRITES
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b0;
            standby       <= 1'b0;
            overrides     <= '0;
            band_value    <= RESET_BAND;
            icp_value     <= RESET_ICP;
            trim_i_value  <= RESET_TRIM;
            trim_q_value  <= RESET_TRIM;
            trim_ib_value <= RESET_TRIM;
            trim_qb_value <= RESET_TRIM;
            table_low     <= RESET_ICP_TABLE_LOW;
            table_high    <= RESET_ICP_TABLE_HIGH;
            settle_cycles <= RESET_SETTLE;
            check_bound   <= RESET_CHECK_BOUND;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL:           {standby, enable} <= reg_wdata[1:0];
                ADDR_OVERRIDE:       overrides <= reg_wdata[5:0];
                ADDR_BAND:           band_value <= reg_wdata[5:0];
                ADDR_ICP:            icp_value <= reg_wdata[2:0];
                ADDR_TRIM_I:         trim_i_value <= reg_wdata[5:0];
                ADDR_TRIM_Q:         trim_q_value <= reg_wdata[5:0];
                ADDR_TRIM_IB:        trim_ib_value <= reg_wdata[5:0];
                ADDR_TRIM_QB:        trim_qb_value <= reg_wdata[5:0];
                ADDR_ICP_TABLE_LOW:  table_low <= table_write;
                ADDR_ICP_TABLE_HIGH: table_high <= table_write;
                ADDR_TRIM_CONFIG:    {check_bound, settle_cycles} <= reg_wdata[12:0];
                default: ;
            endcase
        end
    end

    // READS
    // Reads give 0 while reset is asserted.
    logic [15:0] read_value;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:           read_value = {14'd0, standby, enable};
            ADDR_OVERRIDE:       read_value = {10'd0, overrides};
            ADDR_BAND:           read_value = {10'd0, band_value};
            ADDR_ICP:            read_value = {13'd0, icp_value};
            ADDR_TRIM_I:         read_value = {10'd0, trim_i_value};
            ADDR_TRIM_Q:         read_value = {10'd0, trim_q_value};
            ADDR_TRIM_IB:        read_value = {10'd0, trim_ib_value};
            ADDR_TRIM_QB:        read_value = {10'd0, trim_qb_value};
            ADDR_ICP_TABLE_LOW:  read_value = table_low_read;
            ADDR_ICP_TABLE_HIGH: read_value = table_high_read;
            ADDR_TRIM_CONFIG:    read_value = {3'd0, check_bound, settle_cycles};
            ADDR_STATUS:         read_value = {10'd0, trim_fail, band_fail, lor, lol, lock, ready};
            ADDR_SEARCH_RESULT:  read_value = {freq_bin, search_limit_end, search_compares, 2'd0,
                                               search_band};
            ADDR_TRIM_RESULT_A:  read_value = {2'd0, result_q, 2'd0, result_ib};
            ADDR_TRIM_RESULT_B:  read_value = {2'd0, result_i, 2'd0, result_qb};
            default:             read_value = '0;
        endcase
    end

    assign reg_rdata = reset_n ? read_value : '0;

endmodule
