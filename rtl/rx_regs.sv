// ----------------------------------------------------------------------------
// rx_regs.sv    register block and channel-mode register
// ----------------------------------------------------------------------------

module rx_regs (
    input  logic        clk,
    input  logic        rst_n,

    // Host port
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,

    // Control
    output logic        start,
    output logic        mode,
    output logic        prbs_enable,
    output logic        override,
    output logic        link_write,
    output logic        offset_write,
    output logic [21:0] code_data,

    // Status and codes
    input  logic        busy,
    input  logic        done,
    input  logic        offset_fail,
    input  logic        ctle_fail,
    input  logic        lms_fail,
    input  logic        timeout,
    input  logic [2:0]  step,
    input  logic [5:0]  metric,
    input  logic [5:0]  ctle_code,
    input  logic [5:0]  tap_code,
    input  logic [5:0]  thr_code,
    input  logic [5:0]  ofs_even,
    input  logic [5:0]  ofs_odd,
    input  logic [5:0]  ofs_err,
    input  logic        prbs_lock,
    input  logic [15:0] prbs_errors
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [2:0] CTRL         = 3'd0;
    localparam logic [2:0] STATUS       = 3'd1;
    localparam logic [2:0] CODES_LINK   = 3'd2;
    localparam logic [2:0] CODES_OFFSET = 3'd3;
    localparam logic [2:0] PRBS         = 3'd4;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // Start is a strobe and reads back as zero. The mode is sampled by the
    // sequencer at the start, so a change takes effect at the next start.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            mode         <= 1'b0;
            prbs_enable  <= 1'b0;
            override     <= 1'b0;
            link_write   <= 1'b0;
            offset_write <= 1'b0;
            code_data    <= '0;
        end else begin
            start        <= reg_write && reg_address == CTRL && reg_write_data[0];
            link_write   <= reg_write && reg_address == CODES_LINK;
            offset_write <= reg_write && reg_address == CODES_OFFSET;
            if (reg_write)
                code_data <= reg_write_data[21:0];
            if (reg_write && reg_address == CTRL) begin
                mode        <= reg_write_data[1];
                prbs_enable <= reg_write_data[2];
                override    <= reg_write_data[3];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reads, one cycle after the address
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_read_data <= '0;
        else begin
            case (reg_address)
                CTRL:         reg_read_data <= {28'b0, override, prbs_enable, mode, 1'b0};
                STATUS:       reg_read_data <= {10'b0, metric, 5'b0, step,
                                                2'b0, timeout, lms_fail, ctle_fail, offset_fail, done, busy};
                CODES_LINK:   reg_read_data <= {10'b0, thr_code, 2'b0, tap_code, 2'b0, ctle_code};
                CODES_OFFSET: reg_read_data <= {10'b0, ofs_err, 2'b0, ofs_odd, 2'b0, ofs_even};
                PRBS:         reg_read_data <= {15'b0, prbs_lock, prbs_errors};
                default:      reg_read_data <= '0;
            endcase
        end
    end

endmodule
