// ----------------------------------------------------------------------------
// rx_training.sv    offset trim, CTLE search and LMS sequencer
// ----------------------------------------------------------------------------

module rx_training #(
    parameter logic [5:0] SHORT_FIRST = 6'd56,
    parameter logic [5:0] LONG_FIRST  = 6'd48
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode,
    input  logic        override,
    input  logic        link_write,
    input  logic        offset_write,
    input  logic [21:0] write_data,
    input  logic [15:0] word,
    input  logic [7:0]  word_err,
    output logic [5:0]  ctle_code,
    output logic [5:0]  tap_code,
    output logic [5:0]  thr_code,
    output logic [5:0]  ofs_even,
    output logic [5:0]  ofs_odd,
    output logic [5:0]  ofs_err,
    output logic        zero,
    output logic        busy,
    output logic        done,
    output logic        offset_fail,
    output logic        ctle_fail,
    output logic        lms_fail,
    output logic        timeout,
    output logic [2:0]  step,
    output logic [5:0]  metric
);

    // ------------------------------------------------------------------------
    // Counts and limits
    // ------------------------------------------------------------------------

    localparam int SETTLE_WORDS = 4;
    localparam int SETTLE       = SETTLE_WORDS + 1;
    localparam int TRIM_WORDS   = 64;
    localparam int TRIM_HALF    = TRIM_WORDS * 8 / 2;
    localparam int TRIM_SLACK   = TRIM_WORDS * 8 / 8;
    localparam int TRIM_SPREAD  = TRIM_WORDS * 8 / 4;
    localparam int LMS_CYCLES   = SETTLE + 500;
    localparam int SCAN_ONES    = 1000;
    localparam int SCAN_WORDS   = SCAN_ONES / 4;
    localparam int FINAL_CYCLES = 2000;
    localparam int ZERO_CYCLES  = 2000;
    localparam int RETURN_CYCLES = 500;
    localparam int MEAN_WORDS   = 1024;

    localparam logic signed [5:0] VOTES = 6'sd8;

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [5:0] TOP_CODE = 6'd63;

    // Lowest threshold code at least 10 mV above code 32, 2 * 267 mV / 63 a
    // code. The error slicer was trimmed at code 32, so its zero lies there
    // and not at the DAC's nominal 31.5.
    localparam int FLOOR_MV   = 10;
    localparam int SPAN_MV    = 267;
    localparam int FLOOR_CODE = 32 + (63 * FLOOR_MV + 2 * SPAN_MV - 1) / (2 * SPAN_MV);

    // Half a threshold step over one trim step, 2.23 to 2.30 in the block
    // runs at tt, ss and ff, taken as 73/32
    localparam int RATIO        = 73;
    localparam int RATIO_SHIFT  = 5;
    localparam int MEAN_SHIFT   = 10;
    localparam int MID_SUM      = 2 * 32 * MEAN_WORDS;

    // Counted cycles of each step, the scan at 4 ones a word, and time-outs
    // at 1.5 times each. SETTLE includes the tally register's cycle.
    localparam int TRIM_COUNT  = 8 * (SETTLE + TRIM_WORDS);
    localparam int CTLE_COUNT  = 8 * (LMS_CYCLES + 5 * (SETTLE + SCAN_WORDS) + 1);
    localparam int FINAL_COUNT = FINAL_CYCLES;
    localparam int FRONT_COUNT = ZERO_CYCLES + RETURN_CYCLES;
    localparam int TRIM_LIMIT  = TRIM_COUNT * 3 / 2;
    localparam int CTLE_LIMIT  = CTLE_COUNT * 3 / 2;
    localparam int FINAL_LIMIT = FINAL_COUNT * 3 / 2;
    localparam int FRONT_LIMIT = FRONT_COUNT * 3 / 2;

    typedef enum logic [2:0] {IDLE, TRIM, LMS, SCAN, RANK, FINAL, ZERO, RETURN} state_t;

    state_t      state;
    logic [2:0]  settle;
    logic [10:0] words;
    logic [14:0] watchdog;
    logic        previous_odd;

    // Offset trim
    logic [2:0]  trim_bit;
    logic [1:0]  checking;
    logic [9:0]  count_even, count_odd, count_err;
    logic [5:0]  final_even, final_odd, final_err;
    logic [9:0]  below_even, below_odd, below_err;
    logic [5:0]  held_tap, held_thr;

    // CTLE search
    logic [5:0]  range_first;
    logic [2:0]  code_index;
    logic [5:0]  level;
    logic [2:0]  scan_bit;
    logic [4:0]  scan_offset;
    logic [10:0] ones_seen, flags_seen;
    logic [5:0]  score;
    logic [5:0]  best_score, best_tap, best_level;
    logic [2:0]  best_index;

    // LMS
    logic signed [5:0] thr_sum, tap_sum;

    // Front-end offset
    logic [15:0]       ones_sum, zeros_sum;
    logic signed [8:0] trim_correction;

    // ------------------------------------------------------------------------
    // Word tallies
    // ------------------------------------------------------------------------
    // Even bit 2i is the one that error sample i belongs to, and its previous
    // bit is odd bit 2i - 1, or bit 15 of the word before for i = 0. The
    // tallies are registered, so every count trails the word by one cycle.

    function automatic logic [3:0] ones_in(input logic [7:0] bits);
        ones_in = 4'(bits[0]) + 4'(bits[1]) + 4'(bits[2]) + 4'(bits[3])
                + 4'(bits[4]) + 4'(bits[5]) + 4'(bits[6]) + 4'(bits[7]);
    endfunction

    // Threshold level + offset - 32, clamped at code 0
    function automatic logic [5:0] below_level(input logic [5:0] base, input logic [4:0] offset);
        logic [6:0] sum;
        sum = {1'b0, base} + {2'b0, offset};
        below_level = (sum < 7'd32) ? 6'd0 : 6'(sum - 7'd32);
    endfunction

    logic [7:0]  even_bits, odd_bits, agree;
    logic [3:0]  even_ones, odd_ones, err_ones, above_ones, agree_ones;
    logic [3:0]  even_zeros, zeros_above;
    logic [9:0]  even_next, odd_next, err_next;
    logic [10:0] ones_next, flags_next;
    logic        counting;

    assign even_bits = {word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};
    assign odd_bits  = {word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1]};
    assign agree     = ~(word_err ^ {odd_bits[6:0], previous_odd});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_odd <= 1'b0;
            even_ones    <= '0;
            odd_ones     <= '0;
            err_ones     <= '0;
            above_ones   <= '0;
            agree_ones   <= '0;
            even_zeros   <= '0;
            zeros_above  <= '0;
        end else begin
            previous_odd <= word[15];
            even_ones    <= ones_in(even_bits);
            odd_ones     <= ones_in(odd_bits);
            err_ones     <= ones_in(word_err);
            above_ones   <= ones_in(even_bits & word_err);
            agree_ones   <= ones_in(even_bits & agree);
            even_zeros   <= ones_in(~even_bits);
            zeros_above  <= ones_in(~even_bits & word_err);
        end
    end

    assign counting   = (settle == 3'd0);
    assign even_next  = count_even + 10'(even_ones);
    assign odd_next   = count_odd + 10'(odd_ones);
    assign err_next   = count_err + 10'(err_ones);
    assign ones_next  = ones_seen + 11'(even_ones);
    assign flags_next = flags_seen + 11'(even_ones - above_ones);

    // ------------------------------------------------------------------------
    // Sign-sign LMS
    // ------------------------------------------------------------------------
    // The threshold follows sign(e) and the tap sign(e) * d[n-1], on error
    // samples whose even bit is one. Each moves one code per net count of 8.
    // In the zeros' pass the threshold follows the samples whose even bit is
    // zero instead, and the tap stays where the final LMS left it.

    logic signed [5:0] thr_total, tap_total;
    logic [3:0] level_count, level_above;
    logic thr_up, thr_down, tap_up, tap_down;
    logic thr_moves, tap_moves;

    assign level_count = (state == ZERO) ? even_zeros : even_ones;
    assign level_above = (state == ZERO) ? zeros_above : above_ones;
    assign thr_total = thr_sum + $signed({1'b0, level_above, 1'b0}) - $signed({2'b0, level_count});
    assign tap_total = tap_sum + $signed({1'b0, agree_ones, 1'b0}) - $signed({2'b0, even_ones});
    assign thr_up    = thr_total >= VOTES;
    assign thr_down  = thr_total <= -VOTES;
    assign tap_up    = tap_total >= VOTES;
    assign tap_down  = tap_total <= -VOTES;
    assign thr_moves = (thr_up && thr_code != TOP_CODE) || (thr_down && thr_code != 6'd0);
    assign tap_moves = (tap_up && tap_code != TOP_CODE) || (tap_down && tap_code != 6'd0);

    logic tap_adapting, thr_adapting;

    assign tap_adapting = counting && ((state == LMS && words != 11'(LMS_CYCLES - 1))
                                       || (state == FINAL && words != 11'(FINAL_CYCLES - 1)));
    assign thr_adapting = tap_adapting || (counting && ((state == ZERO && words != 11'(ZERO_CYCLES - 1))
                                                        || (state == RETURN && words != 11'(RETURN_CYCLES - 1))));

    // ------------------------------------------------------------------------
    // Front-end offset
    // ------------------------------------------------------------------------
    // The error slicer was trimmed at code 32, so its zero lies at code 32
    // and not at the DAC's nominal 31.5. The mean of the ones' and zeros'
    // levels over MEAN_WORDS cycles at the end of each pass is the front
    // end's offset, (ones + zeros) / 2 - 32 threshold codes, and 2.28 trim
    // codes a code of ones + zeros - 64. A positive offset lifts the summer,
    // so every slicer's balance is raised by it, which is a lower trim code.
    // The zeros' mean stops 2 cycles before the pass ends, so the correction
    // can be registered before it is applied.

    logic signed [17:0] level_excess;
    logic signed [24:0] scaled_excess;
    logic signed [8:0]  trim_shift;
    logic signed [9:0]  shifted_even, shifted_odd, shifted_err;
    logic [5:0]         ones_level;
    logic               averaging, offset_ok;

    assign averaging     = (state == FINAL && words >= 11'(FINAL_CYCLES - MEAN_WORDS))
                           || (state == ZERO && words >= 11'(ZERO_CYCLES - 2 - MEAN_WORDS)
                               && words < 11'(ZERO_CYCLES - 2));
    assign level_excess  = $signed({2'b0, ones_sum}) + $signed({2'b0, zeros_sum}) - 18'(MID_SUM);
    assign scaled_excess = 25'(level_excess) * 25'(RATIO);
    assign trim_shift    = 9'((scaled_excess + 25'(1 << (MEAN_SHIFT + RATIO_SHIFT - 1)))
                              >>> (MEAN_SHIFT + RATIO_SHIFT));
    assign shifted_even  = $signed({4'b0, ofs_even}) - 10'(trim_correction);
    assign shifted_odd   = $signed({4'b0, ofs_odd}) - 10'(trim_correction);
    assign shifted_err   = $signed({4'b0, ofs_err}) - 10'(trim_correction);

    // The ones' level seen from the corrected error slicer, rounded
    assign ones_level    = 6'((18'(ones_sum) + 18'(MID_SUM) + 18'(MEAN_WORDS) - 18'(zeros_sum)) >> (MEAN_SHIFT + 1));

    function automatic logic trim_within(input logic signed [9:0] code);
        trim_within = (code >= 10'sd1) && (code <= 10'sd62);
    endfunction

    assign offset_ok = ones_sum > 16'(MID_SUM / 2) && zeros_sum < 16'(MID_SUM / 2) && zeros_sum != 16'd0
                       && trim_within(shifted_even) && trim_within(shifted_odd) && trim_within(shifted_err);

    // ------------------------------------------------------------------------
    // Offset trim decisions
    // ------------------------------------------------------------------------
    // A six-step binary search runs on the three slicers at once and ends on
    // code F, then one count at F - 1 and one at F + 2. The ones density
    // rises with the code. A slicer passes when n(F - 1) is at most half plus
    // slack, n(F + 2) at least half less slack, n(F + 2) - n(F - 1) at least
    // a quarter, and F lies within 1 to 61. The three-code bracket absorbs
    // the balance shift that the partner slicer's decisions cause (up to
    // about 1 mV), so the slack covers only the counting noise of 512
    // samples. Such a shift can leave one end of a good bracket at half, so
    // the spread asks for a quarter. A DAC that does not move its slicer
    // reads the same at both codes and fails on the spread.

    logic [2:0] above;
    logic [5:0] bit_mask;
    logic [5:0] kept_even, kept_odd, kept_err;
    logic       trim_ok;

    assign above     = {err_next > 10'(TRIM_HALF), odd_next > 10'(TRIM_HALF), even_next > 10'(TRIM_HALF)};
    assign bit_mask  = 6'd1 << trim_bit;
    assign kept_even = above[0] ? (ofs_even & ~bit_mask) : ofs_even;
    assign kept_odd  = above[1] ? (ofs_odd & ~bit_mask) : ofs_odd;
    assign kept_err  = above[2] ? (ofs_err & ~bit_mask) : ofs_err;

    // Bracket codes, held inside the range so a failing F loads no wrapped code
    function automatic logic [5:0] code_below(input logic [5:0] code);
        code_below = (code == 6'd0) ? code : code - 6'd1;
    endfunction

    function automatic logic [5:0] code_above(input logic [5:0] code);
        code_above = (code >= TOP_CODE - 6'd1) ? TOP_CODE : code + 6'd2;
    endfunction

    function automatic logic within_range(input logic [5:0] code);
        within_range = (code != 6'd0) && (code != TOP_CODE);
    endfunction

    function automatic logic bracketed(input logic [5:0] code, input logic [9:0] below, input logic [9:0] upper);
        bracketed = (code >= 6'd1) && (code <= TOP_CODE - 6'd2)
                    && (below <= 10'(TRIM_HALF + TRIM_SLACK))
                    && (upper >= 10'(TRIM_HALF - TRIM_SLACK))
                    && ({1'b0, upper} >= {1'b0, below} + 11'(TRIM_SPREAD));
    endfunction

    assign trim_ok = bracketed(final_even, below_even, even_next)
                     && bracketed(final_odd, below_odd, odd_next)
                     && bracketed(final_err, below_err, err_next);

    // ------------------------------------------------------------------------
    // Threshold scan and ranking
    // ------------------------------------------------------------------------
    // A threshold passes when fewer than 1 in 1,000 ones fall below it.

    logic        scan_pass;
    logic [4:0]  scan_kept;
    logic        better;
    logic [5:0]  chosen_score, chosen_tap, chosen_level;
    logic [2:0]  chosen_index;

    assign scan_pass    = (21'(flags_next) * 21'd1000) < 21'(ones_next);
    assign scan_kept    = scan_pass ? (scan_offset | (5'd1 << scan_bit)) : scan_offset;
    assign better       = score > best_score;
    assign chosen_score = better ? score : best_score;
    assign chosen_tap   = better ? tap_code : best_tap;
    assign chosen_level = better ? level : best_level;
    assign chosen_index = better ? code_index : best_index;

    // ------------------------------------------------------------------------
    // Time-out
    // ------------------------------------------------------------------------

    logic expired;

    always_comb begin
        case (state)
            TRIM:              expired = watchdog == 15'(TRIM_LIMIT - 1);
            LMS, SCAN, RANK:   expired = watchdog == 15'(CTLE_LIMIT - 1);
            FINAL:             expired = watchdog == 15'(FINAL_LIMIT - 1);
            ZERO, RETURN:      expired = watchdog == 15'(FRONT_LIMIT - 1);
            default:           expired = 1'b0;
        endcase
    end

    always_comb begin
        case (state)
            TRIM:              step = 3'd1;
            LMS, SCAN, RANK:   step = 3'd2;
            FINAL:             step = 3'd3;
            ZERO, RETURN:      step = 3'd4;
            default:           step = 3'd0;
        endcase
    end

    assign metric = best_score;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            settle       <= '0;
            words        <= '0;
            watchdog     <= '0;
            ctle_code    <= '0;
            tap_code     <= '0;
            thr_code     <= MID_CODE;
            ofs_even     <= MID_CODE;
            ofs_odd      <= MID_CODE;
            ofs_err      <= MID_CODE;
            zero         <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            offset_fail  <= 1'b0;
            ctle_fail    <= 1'b0;
            lms_fail     <= 1'b0;
            timeout      <= 1'b0;
            trim_bit     <= '0;
            checking     <= '0;
            count_even   <= '0;
            count_odd    <= '0;
            count_err    <= '0;
            final_even   <= '0;
            final_odd    <= '0;
            final_err    <= '0;
            below_even   <= '0;
            below_odd    <= '0;
            below_err    <= '0;
            held_tap     <= '0;
            held_thr     <= MID_CODE;
            range_first  <= SHORT_FIRST;
            code_index   <= '0;
            level        <= '0;
            scan_bit     <= '0;
            scan_offset  <= '0;
            ones_seen    <= '0;
            flags_seen   <= '0;
            score        <= '0;
            best_score   <= '0;
            best_tap     <= '0;
            best_level   <= '0;
            best_index   <= '0;
            thr_sum      <= '0;
            tap_sum      <= '0;
            ones_sum     <= '0;
            zeros_sum    <= '0;
            trim_correction <= '0;
        end else begin
            if (settle != 3'd0)
                settle <= settle - 3'd1;
            if (busy)
                watchdog <= watchdog + 15'd1;

            // LMS moves, overridden below where a phase ends
            if (thr_adapting) begin
                thr_sum <= (thr_up || thr_down) ? 6'sd0 : thr_total;
                if (thr_up && thr_code != TOP_CODE)
                    thr_code <= thr_code + 6'd1;
                else if (thr_down && thr_code != 6'd0)
                    thr_code <= thr_code - 6'd1;
            end
            if (tap_adapting) begin
                tap_sum <= (tap_up || tap_down) ? 6'sd0 : tap_total;
                if (tap_up && tap_code != TOP_CODE)
                    tap_code <= tap_code + 6'd1;
                else if (tap_down && tap_code != 6'd0)
                    tap_code <= tap_code - 6'd1;
            end
            if ((thr_adapting && thr_moves) || (tap_adapting && tap_moves))
                settle <= 3'(SETTLE);

            // Level means
            if (averaging && state == FINAL)
                ones_sum <= ones_sum + 16'(thr_code);
            if (averaging && state == ZERO)
                zeros_sum <= zeros_sum + 16'(thr_code);

            case (state)

                // ------------------------------------------------------------
                // Idle
                // ------------------------------------------------------------
                // Every start runs the trim at tap 0 and threshold 32, so it
                // never sees feedback or a threshold left from an earlier
                // training or written by the host. Under override the host's
                // tap and threshold are held and loaded at the trim's end.

                IDLE: begin
                    if (start) begin
                        state       <= TRIM;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        offset_fail <= 1'b0;
                        ctle_fail   <= 1'b0;
                        lms_fail    <= 1'b0;
                        timeout     <= 1'b0;
                        zero        <= 1'b1;
                        range_first <= mode ? LONG_FIRST : SHORT_FIRST;
                        ctle_code   <= mode ? LONG_FIRST : SHORT_FIRST;
                        tap_code    <= 6'd0;
                        thr_code    <= MID_CODE;
                        held_tap    <= override ? tap_code : 6'd0;
                        held_thr    <= override ? thr_code : MID_CODE;
                        ofs_even    <= MID_CODE;
                        ofs_odd     <= MID_CODE;
                        ofs_err     <= MID_CODE;
                        ones_sum    <= '0;
                        zeros_sum   <= '0;
                        trim_bit    <= 3'd5;
                        checking    <= '0;
                        count_even  <= '0;
                        count_odd   <= '0;
                        count_err   <= '0;
                        words       <= '0;
                        settle      <= 3'(SETTLE);
                        watchdog    <= '0;
                        best_score  <= '0;
                    end else if (override) begin
                        if (link_write) begin
                            ctle_code <= write_data[5:0];
                            tap_code  <= write_data[13:8];
                            thr_code  <= write_data[21:16];
                        end
                        if (offset_write) begin
                            ofs_even <= write_data[5:0];
                            ofs_odd  <= write_data[13:8];
                            ofs_err  <= write_data[21:16];
                        end
                    end
                end

                // ------------------------------------------------------------
                // Offset trim
                // ------------------------------------------------------------

                TRIM: begin
                    if (counting) begin
                        if (words != 11'(TRIM_WORDS - 1)) begin
                            words      <= words + 11'd1;
                            count_even <= even_next;
                            count_odd  <= odd_next;
                            count_err  <= err_next;
                        end else begin
                            words      <= '0;
                            count_even <= '0;
                            count_odd  <= '0;
                            count_err  <= '0;
                            settle     <= 3'(SETTLE);

                            // Search step
                            if (checking == 2'd0) begin
                                if (trim_bit != 3'd0) begin
                                    trim_bit <= trim_bit - 3'd1;
                                    ofs_even <= kept_even | (bit_mask >> 1);
                                    ofs_odd  <= kept_odd | (bit_mask >> 1);
                                    ofs_err  <= kept_err | (bit_mask >> 1);
                                end else begin
                                    checking   <= 2'd1;
                                    final_even <= kept_even;
                                    final_odd  <= kept_odd;
                                    final_err  <= kept_err;
                                    ofs_even   <= code_below(kept_even);
                                    ofs_odd    <= code_below(kept_odd);
                                    ofs_err    <= code_below(kept_err);
                                end

                            // Result check, lower code of the bracket
                            end else if (checking == 2'd1) begin
                                checking   <= 2'd2;
                                below_even <= even_next;
                                below_odd  <= odd_next;
                                below_err  <= err_next;
                                ofs_even   <= code_above(final_even);
                                ofs_odd    <= code_above(final_odd);
                                ofs_err    <= code_above(final_err);

                            // Result check, upper code, then the host's codes
                            end else begin
                                ofs_even <= final_even;
                                ofs_odd  <= final_odd;
                                ofs_err  <= final_err;
                                tap_code <= held_tap;
                                thr_code <= held_thr;
                                zero     <= 1'b0;
                                if (trim_ok) begin
                                    state       <= LMS;
                                    watchdog    <= '0;
                                    code_index  <= '0;
                                    ctle_code   <= range_first;
                                    thr_sum     <= '0;
                                    tap_sum     <= '0;
                                    best_score  <= '0;
                                    best_index  <= '0;
                                    best_tap    <= held_tap;
                                    best_level  <= held_thr;
                                end else begin
                                    state       <= IDLE;
                                    busy        <= 1'b0;
                                    done        <= 1'b1;
                                    offset_fail <= 1'b1;
                                end
                            end
                        end
                    end
                end

                // ------------------------------------------------------------
                // CTLE search: LMS at each code
                // ------------------------------------------------------------

                LMS: begin
                    if (words != 11'(LMS_CYCLES - 1)) begin
                        words <= words + 11'd1;
                    end else begin
                        words <= '0;
                        level <= thr_code;

                        // A threshold pinned at the top scores zero
                        if (thr_code == TOP_CODE) begin
                            state <= RANK;
                            score <= '0;
                        end else begin
                            state       <= SCAN;
                            scan_bit    <= 3'd4;
                            scan_offset <= '0;
                            ones_seen   <= '0;
                            flags_seen  <= '0;
                            thr_code    <= below_level(thr_code, 5'd16);
                            settle      <= 3'(SETTLE);
                        end
                    end
                end

                // ------------------------------------------------------------
                // CTLE search: highest threshold under the ones
                // ------------------------------------------------------------

                SCAN: begin
                    if (counting) begin
                        if (ones_next < 11'(SCAN_ONES)) begin
                            ones_seen  <= ones_next;
                            flags_seen <= flags_next;
                        end else begin
                            ones_seen   <= '0;
                            flags_seen  <= '0;
                            scan_offset <= scan_kept;
                            if (scan_bit != 3'd0) begin
                                scan_bit <= scan_bit - 3'd1;
                                thr_code <= below_level(level, scan_kept | (5'd1 << (scan_bit - 3'd1)));
                                settle   <= 3'(SETTLE);
                            end else begin
                                state <= RANK;
                                score <= below_level(level, scan_kept);
                            end
                        end
                    end
                end

                // ------------------------------------------------------------
                // CTLE search: rank the code, then the next code or the check
                // ------------------------------------------------------------

                RANK: begin
                    best_score <= chosen_score;
                    best_tap   <= chosen_tap;
                    best_level <= chosen_level;
                    best_index <= chosen_index;
                    thr_sum    <= '0;
                    tap_sum    <= '0;
                    words      <= '0;
                    settle     <= 3'(SETTLE);

                    if (code_index != 3'd7) begin
                        state      <= LMS;
                        code_index <= code_index + 3'd1;
                        ctle_code  <= range_first + 6'(code_index) + 6'd1;
                        thr_code   <= level;
                    end else begin
                        ctle_code <= range_first + 6'(chosen_index);
                        tap_code  <= chosen_tap;
                        thr_code  <= chosen_level;
                        if (chosen_score < 6'(FLOOR_CODE)) begin
                            state     <= IDLE;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            ctle_fail <= 1'b1;
                        end else begin
                            state    <= FINAL;
                            watchdog <= '0;
                        end
                    end
                end

                // ------------------------------------------------------------
                // Final LMS and its check
                // ------------------------------------------------------------

                FINAL: begin
                    if (words != 11'(FINAL_CYCLES - 1)) begin
                        words <= words + 11'd1;
                    end else if ((tap_code == TOP_CODE) || !within_range(thr_code)) begin
                        state    <= IDLE;
                        busy     <= 1'b0;
                        done     <= 1'b1;
                        lms_fail <= 1'b1;
                    end else begin
                        state    <= ZERO;
                        words    <= '0;
                        watchdog <= '0;
                        thr_sum  <= '0;
                        thr_code <= 6'(7'd64 - 7'(thr_code));
                        settle   <= 3'(SETTLE);
                    end
                end

                // ------------------------------------------------------------
                // Front-end offset: zeros' level, correction and its check
                // ------------------------------------------------------------
                // The zeros' pass starts from the ones' level mirrored about
                // code 32, so it only has to travel the offset. A failed
                // check leaves the trims uncorrected and the threshold on
                // the zeros' level.

                ZERO: begin
                    if (words == 11'(ZERO_CYCLES - 2))
                        trim_correction <= trim_shift;
                    if (words != 11'(ZERO_CYCLES - 1)) begin
                        words <= words + 11'd1;
                    end else if (!offset_ok) begin
                        state       <= IDLE;
                        busy        <= 1'b0;
                        done        <= 1'b1;
                        offset_fail <= 1'b1;
                    end else begin
                        state    <= RETURN;
                        words    <= '0;
                        thr_sum  <= '0;
                        thr_code <= ones_level;
                        ofs_even <= 6'(shifted_even);
                        ofs_odd  <= 6'(shifted_odd);
                        ofs_err  <= 6'(shifted_err);
                        settle   <= 3'(SETTLE);
                    end
                end

                // ------------------------------------------------------------
                // Front-end offset: ones' level again, and the final check
                // ------------------------------------------------------------
                // Tap code 0 is a valid result because the tap DAC has one
                // polarity. Only its top code counts as an end.

                RETURN: begin
                    if (words != 11'(RETURN_CYCLES - 1)) begin
                        words <= words + 11'd1;
                    end else begin
                        state    <= IDLE;
                        busy     <= 1'b0;
                        done     <= 1'b1;
                        lms_fail <= (tap_code == TOP_CODE) || !within_range(thr_code);
                    end
                end

                default: state <= IDLE;
            endcase

            // Stall: end the step with the codes it reached
            if (expired) begin
                state   <= IDLE;
                busy    <= 1'b0;
                done    <= 1'b1;
                zero    <= 1'b0;
                timeout <= 1'b1;
            end
        end
    end

endmodule
