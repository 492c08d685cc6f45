// ----------------------------------------------------------------------------
// rx_logic.sv    receiver lane logic on the word clock
// ----------------------------------------------------------------------------

module rx_logic (
    input  logic        clk,
    input  logic        rst_n,

    // Demultiplexed lanes at 1.5 GHz
    input  logic [7:0]  lane,
    input  logic [3:0]  err,

    // Host port
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,

    // Static codes to the analog part
    output logic [5:0]  ctle_code,
    output logic [5:0]  tap_code,
    output logic [5:0]  thr_code,
    output logic [5:0]  ofs_even,
    output logic [5:0]  ofs_odd,
    output logic [5:0]  ofs_err,
    output logic        zero,

    // Parallel data
    output logic [15:0] word,
    output logic [7:0]  word_err
);

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic        start, mode, prbs_enable, override, link_write, offset_write;
    logic        busy, done, offset_fail, ctle_fail, lms_fail, timeout;
    logic [2:0]  step;
    logic [5:0]  metric;
    logic        prbs_lock;
    logic [15:0] prbs_errors;
    logic [21:0] code_data;

    // Reset: asserted at once, released on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    rx_gearbox u_gearbox (
        .clk      (clk),
        .lane     (lane),
        .err      (err),
        .word     (word),
        .word_err (word_err)
    );

    rx_regs u_regs (
        .clk            (clk),
        .rst_n          (reset_n),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .start          (start),
        .mode           (mode),
        .prbs_enable    (prbs_enable),
        .override       (override),
        .link_write     (link_write),
        .offset_write   (offset_write),
        .code_data      (code_data),
        .busy           (busy),
        .done           (done),
        .offset_fail    (offset_fail),
        .ctle_fail      (ctle_fail),
        .lms_fail       (lms_fail),
        .timeout        (timeout),
        .step           (step),
        .metric         (metric),
        .ctle_code      (ctle_code),
        .tap_code       (tap_code),
        .thr_code       (thr_code),
        .ofs_even       (ofs_even),
        .ofs_odd        (ofs_odd),
        .ofs_err        (ofs_err),
        .prbs_lock      (prbs_lock),
        .prbs_errors    (prbs_errors)
    );

    rx_training u_training (
        .clk          (clk),
        .rst_n        (reset_n),
        .start        (start),
        .mode         (mode),
        .override     (override),
        .link_write   (link_write),
        .offset_write (offset_write),
        .write_data   (code_data),
        .word         (word),
        .word_err     (word_err),
        .ctle_code    (ctle_code),
        .tap_code     (tap_code),
        .thr_code     (thr_code),
        .ofs_even     (ofs_even),
        .ofs_odd      (ofs_odd),
        .ofs_err      (ofs_err),
        .zero         (zero),
        .busy         (busy),
        .done         (done),
        .offset_fail  (offset_fail),
        .ctle_fail    (ctle_fail),
        .lms_fail     (lms_fail),
        .timeout      (timeout),
        .step         (step),
        .metric       (metric)
    );

    rx_prbs_check u_prbs (
        .clk    (clk),
        .rst_n  (reset_n),
        .enable (prbs_enable),
        .word   (word),
        .lock   (prbs_lock),
        .errors (prbs_errors)
    );

endmodule
