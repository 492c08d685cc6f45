// ----------------------------------------------------------------------------
// reset_test.sv    unknown and floating outputs of rx_logic after reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_test;

    localparam int HALF  = 666;
    localparam int WIDTH = 32 + 6 * 6 + 1 + 16 + 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  lane = '0;
    logic [3:0]  err = '0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic [31:0] reg_read_data;
    logic [5:0]  ctle_code, tap_code, thr_code, ofs_even, ofs_odd, ofs_err;
    logic        zero;
    logic [15:0] word;
    logic [7:0]  word_err;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    logic             checking = 1'b0;
    int               checks = 0;
    int               count;
    logic [31:0]      seed = 32'h1D872B41;

    rx_logic u_logic (.*);

    assign outputs = {reg_read_data, ctle_code, tap_code, thr_code, ofs_even, ofs_odd, ofs_err,
                      zero, word, word_err};

    always #(HALF) clk = ~clk;

    // Lanes from a fixed-seed LFSR, changing at each half-word
    always @(clk) begin
        #(HALF / 2);
        seed = {seed[30:0], seed[31] ^ seed[21] ^ seed[1] ^ seed[0]};
        lane = seed[7:0];
        err  = seed[11:8];
    end

    // Every output bit, on both clock edges
    always @(clk) begin
        if (checking) begin
            checks = checks + 1;
            for (int i = 0; i < WIDTH; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
    end

    task automatic host_write(input logic [2:0] address, input logic [31:0] data);
        @(posedge clk);
        reg_address    <= address;
        reg_write_data <= data;
        reg_write      <= 1'b1;
        @(posedge clk);
        reg_write      <= 1'b0;
    endtask

    initial begin
        // Reset asserted from the start, released on a falling edge. The
        // gearbox's word registers hold no reset and fill from the running
        // word clock during reset, so checking starts at the release.
        #(HALF / 3) rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;

        // Reads of every address, then a long training start and a PRBS enable
        for (int address = 0; address < 8; address++) begin
            @(posedge clk);
            reg_address <= 3'(address);
        end
        host_write(3'd0, 32'h0000_0007);
        repeat (300) @(posedge clk);

        // Reset asserted again mid-training, between clock edges
        #(HALF / 2) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(HALF / 3) rst_n = 1'b1;
        for (int address = 0; address < 8; address++) begin
            @(posedge clk);
            reg_address <= 3'(address);
        end
        repeat (100) @(posedge clk);

        count = 0;
        for (int i = 0; i < WIDTH; i++)
            count = count + int'(unknown[i]);
        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", count);
        $finish;
    end

endmodule
