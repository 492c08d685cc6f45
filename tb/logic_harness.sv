// ----------------------------------------------------------------------------
// logic_harness.sv    word clock and half-word feed around rx_logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module logic_harness;

    // 750 MHz is taken as a 1332 ps period; cycles, not picoseconds, are counted
    localparam int HALF = 666;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [23:0] feed = '0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic [31:0] reg_read_data;
    logic [7:0]  lane = '0;
    logic [3:0]  err = '0;
    logic [5:0]  ctle_code, tap_code, thr_code, ofs_even, ofs_odd, ofs_err;
    logic        zero;
    logic [15:0] word;
    logic [7:0]  word_err;
    logic [66:0] probe;

    always #(HALF) clk = ~clk;

    // Half-words
    // The bench writes feed just after a rising edge. Its first half-word is
    // placed on the lanes a quarter period later and captured on the falling
    // edge, its second a quarter period after that edge and loaded on the
    // next rising edge.
    always @(posedge clk) begin
        #(HALF / 2);
        lane = feed[7:0];
        err  = feed[11:8];
    end

    always @(negedge clk) begin
        #(HALF / 2);
        lane = feed[19:12];
        err  = feed[23:20];
    end

    // Codes and state, sampled mid-cycle for the bench
    always @(negedge clk) begin
        probe <= {u_logic.u_training.state, u_logic.u_training.score, u_logic.u_training.level,
                  u_logic.u_training.best_score, u_logic.u_training.step,
                  u_logic.u_training.timeout, u_logic.u_training.lms_fail, u_logic.u_training.ctle_fail,
                  u_logic.u_training.offset_fail, u_logic.u_training.done, u_logic.u_training.busy,
                  zero, ofs_err, ofs_odd, ofs_even, thr_code, tap_code, ctle_code};
    end

    rx_logic u_logic (
        .clk            (clk),
        .rst_n          (rst_n),
        .lane           (lane),
        .err            (err),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .ctle_code      (ctle_code),
        .tap_code       (tap_code),
        .thr_code       (thr_code),
        .ofs_even       (ofs_even),
        .ofs_odd        (ofs_odd),
        .ofs_err        (ofs_err),
        .zero           (zero),
        .word           (word),
        .word_err       (word_err)
    );

endmodule
