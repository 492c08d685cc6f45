// ----------------------------------------------------------------------------
// rx_gearbox.sv    two half-words into one 16-bit word
// ----------------------------------------------------------------------------

module rx_gearbox (
    input  logic        clk,
    input  logic [7:0]  lane,
    input  logic [3:0]  err,
    output logic [15:0] word,
    output logic [7:0]  word_err
);

    logic [7:0] first_lane;
    logic [3:0] first_err;

    // The lanes load these flops straight from the demultiplexer, so they
    // carry no reset: plain flops keep the lane outputs' load to one D pin
    // each, and the word clock runs through reset so they fill at once.

    // First half-word
    always_ff @(negedge clk) begin
        first_lane <= lane;
        first_err  <= err;
    end

    // Whole word, first half-word in the low byte
    always_ff @(posedge clk) begin
        word     <= {lane, first_lane};
        word_err <= {err, first_err};
    end

endmodule
