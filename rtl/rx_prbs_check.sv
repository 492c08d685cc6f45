// ----------------------------------------------------------------------------
// rx_prbs_check.sv    PRBS15 checker on the 16-bit word
// ----------------------------------------------------------------------------

module rx_prbs_check #(
    parameter int COUNT_WIDTH = 16,
    parameter int LOCK_WORDS  = 4,
    parameter int LOSS_WORDS  = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic [15:0]            word,
    output logic                   lock,
    output logic [COUNT_WIDTH-1:0] errors
);

    localparam logic [COUNT_WIDTH-1:0] FULL = '1;

    logic [15:0] previous;
    logic [15:0] reference;
    logic [15:0] received_next;
    logic [15:0] reference_next;
    logic [15:0] miss;
    logic [4:0]  miss_count;
    logic [COUNT_WIDTH:0] errors_sum;
    logic [$clog2(LOCK_WORDS+1)-1:0] good_words;
    logic [$clog2(LOSS_WORDS+1)-1:0] bad_words;
    logic [31:0] received;
    logic        in_step;

    // x^15 + x^14 + 1 gives bit n as bit n-15 xor bit n-14, bit 0 first in
    // time. Bits 14 and 15 of a word depend on its own bits 0 and 1, which
    // run_on expands so that the reference needs no received bit.
    function automatic logic [15:0] run_on(input logic [15:0] history);
        run_on = {history[1] ^ history[3], history[15] ^ history[1] ^ history[2],
                  history[15:2] ^ history[14:1]};
    endfunction

    function automatic logic [4:0] ones_in(input logic [15:0] bits);
        ones_in = 5'(bits[0]) + 5'(bits[1]) + 5'(bits[2]) + 5'(bits[3])
                + 5'(bits[4]) + 5'(bits[5]) + 5'(bits[6]) + 5'(bits[7])
                + 5'(bits[8]) + 5'(bits[9]) + 5'(bits[10]) + 5'(bits[11])
                + 5'(bits[12]) + 5'(bits[13]) + 5'(bits[14]) + 5'(bits[15]);
    endfunction

    // Predictions
    // Before lock the prediction comes from the received bits, so the checker
    // synchronises itself. After lock it runs on its own reference, so each
    // bit in error is counted once rather than three times.
    assign received       = {word, previous};
    assign received_next  = received[16:1] ^ received[17:2];
    assign in_step        = (word == received_next) && (previous != 16'b0);
    assign reference_next = run_on(reference);
    assign miss           = word ^ reference_next;
    assign miss_count     = ones_in(miss);
    assign errors_sum     = {1'b0, errors} + (COUNT_WIDTH + 1)'(miss_count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous   <= '0;
            reference  <= '0;
            lock       <= 1'b0;
            errors     <= '0;
            good_words <= '0;
            bad_words  <= '0;
        end else if (!enable) begin
            previous   <= word;
            reference  <= '0;
            lock       <= 1'b0;
            errors     <= '0;
            good_words <= '0;
            bad_words  <= '0;
        end else begin
            previous <= word;

            // Search
            if (!lock) begin
                if (!in_step)
                    good_words <= '0;
                else if (good_words == $bits(good_words)'(LOCK_WORDS - 1)) begin
                    lock       <= 1'b1;
                    reference  <= word;
                    good_words <= '0;
                    bad_words  <= '0;
                end else
                    good_words <= good_words + 1'b1;

            // Count
            end else begin
                reference <= reference_next;
                errors    <= errors_sum[COUNT_WIDTH] ? FULL : errors_sum[COUNT_WIDTH-1:0];
                if (miss_count == 0)
                    bad_words <= '0;
                else if (bad_words == $bits(bad_words)'(LOSS_WORDS - 1))
                    lock <= 1'b0;
                else
                    bad_words <= bad_words + 1'b1;
            end
        end
    end

endmodule
