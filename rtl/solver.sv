// Header-count solver

module solver (
    input  logic        clk_cmp,
    input  logic        clk_upd,
    input  logic        rst_n,
    input  logic        fast,
    input  logic        ld_en,
    input  logic [7:0]  comp,
    input  logic [9:0]  gs_fast,
    input  logic [9:0]  gs_eco,
    output logic [63:0] en
);

    // Gain scale per mode, a/(1-alpha_s) * 1 mV * 16 with 14 fractional bits, a = 1
    localparam logic [9:0] SCALE_FAST    = 10'd393;   // 1/(2/3)
    localparam logic [9:0] SCALE_ECONOMY = 10'd276;   // 1/0.95
    localparam logic [9:0] SCALE_PLAIN   = 10'd262;   // loop-delay term off

    // Error levels in mV for 0 (8), 1 (7), 2 (6) and 3 (5) comparators above threshold,
    // and b/a of each level in eighths
    function automatic logic [6:0] level_mv(int j);
        case (j)
            0:       return 7'd80;
            1:       return 7'd48;
            2:       return 7'd20;
            default: return 7'd6;
        endcase
    endfunction

    function automatic logic [3:0] b_eighths(int j);
        case (j)
            0:       return 4'd3;
            1:       return 4'd5;
            2:       return 4'd5;
            default: return 4'd7;
        endcase
    endfunction

    // Full scale of k, 64 units with four fractional bits
    localparam logic signed [13:0] K_MAX = 14'sd1024;

    // Soft-start steps in sixteenths, below the lowest threshold and above it
    localparam logic [13:0] START_FAST         = 14'd6;
    localparam logic [13:0] START_SLOW_FAST    = 14'd2;
    localparam logic [13:0] START_ECONOMY      = 14'd2;
    localparam logic [13:0] START_SLOW_ECONOMY = 14'd1;

    logic [7:0]  comp_q;
    logic [8:1]  at_least_last_q;
    logic        mode_q;
    logic        ld_q;
    logic        mode_changed_q;
    logic [11:0] level_q [4];
    logic [11:0] b_level_q [4];
    logic [11:0] b_limit_q [4];
    logic [10:0] k_q;
    logic [19:0] history_q;
    logic        clamped_q;
    logic        starting_q;

    // Mode pins, registered once before the table
    // fast and ld_en may change at any time. The table's multiplier takes up to 7 ns at
    // slow, so it is fed from these registers, and the table and mode_q then switch on the
    // same edge a cycle later.
    logic fast_pin_q;
    logic ld_pin_q;

    always_ff @(posedge clk_upd or negedge rst_n) begin
        if (!rst_n) begin
            fast_pin_q <= 1'b0;
            ld_pin_q   <= 1'b0;
        end else begin
            fast_pin_q <= fast;
            ld_pin_q   <= ld_en;
        end
    end

    // Table for the registered pins' mode, and the b share of each level
    logic [9:0]  gain_word;
    logic [9:0]  gain_scale;
    logic [19:0] gain;
    logic [11:0] level_d [4];
    logic [11:0] b_level_d [4];
    logic [11:0] b_limit_d [4];

    always_comb begin
        gain_word  = fast_pin_q ? gs_fast : gs_eco;
        gain_scale = !ld_pin_q ? SCALE_PLAIN : (fast_pin_q ? SCALE_FAST : SCALE_ECONOMY);
        gain       = gain_word * gain_scale;
        for (int j = 0; j < 4; j++) begin
            level_d[j]   = 12'((27'(gain) * 27'(level_mv(j)) + 27'd8192) >> 14);
            b_level_d[j] = 12'((16'(level_q[j]) * 16'(b_eighths(j)) + 16'd4) >> 3);
        end

        // After a clamp at 0 the b term returns at most what the clamp let through,
        // k[n-2], so it is limited ahead of time against k_q.
        for (int j = 0; j < 4; j++)
            b_limit_d[j] = 12'(k_q) < b_level_q[j] ? 12'(k_q) : b_level_q[j];
    end

    // Sign of the b term from the last cycle's count, and its magnitude from the table
    logic [3:0]  level_pick;
    logic [11:0] level_last;
    logic [13:0] b_magnitude;
    logic        history_clear;
    logic        b_positive;
    logic        b_negative;

    always_comb begin
        level_pick[0] = !at_least_last_q[1] | at_least_last_q[8];
        for (int j = 1; j < 4; j++)
            level_pick[j] = (at_least_last_q[j] & !at_least_last_q[j + 1])
                          | (at_least_last_q[8 - j] & !at_least_last_q[9 - j]);
        level_last = '0;
        for (int j = 0; j < 4; j++)
            level_last = level_last | ({12{level_pick[j]}} & (clamped_q ? b_limit_q[j] : b_level_q[j]));
        b_magnitude = 14'(level_last);

        history_clear = mode_changed_q || starting_q;
        b_positive    = !history_clear && !at_least_last_q[4];
        b_negative    = !history_clear && at_least_last_q[5];
    end

    // Loop-delay product (k[n-1] - k[n-2]) w + 512 in carry-save form. The weight w is
    // alpha_s/(1-alpha_s) with 10 fractional bits, 512 (1/2) in fast mode and 54 (1/19)
    // in economy mode, written as shifted copies of k. The k[n-2] w part comes from a
    // register, so no subtraction sits ahead of the tree.
    logic        alpha_on;
    logic [23:0] k_wide;
    logic [23:0] weighted [5];
    logic [23:0] history_product;
    logic [23:0] sum_a, carry_a, sum_b, carry_b, sum_c, carry_c, sum_d, carry_d, sum_e, carry_e;
    logic        round_carry;

    always_comb begin
        alpha_on = ld_q && !history_clear;
        k_wide   = alpha_on ? 24'(k_q) : '0;
        if (mode_q) begin
            weighted[0] = k_wide << 9;
            weighted[1] = '0;
            weighted[2] = '0;
            weighted[3] = '0;
            weighted[4] = '0;
        end else begin
            weighted[0] = k_wide << 5;
            weighted[1] = k_wide << 4;
            weighted[2] = k_wide << 2;
            weighted[3] = k_wide << 1;
            weighted[4] = '0;
        end
        history_product = ~(alpha_on ? 24'(history_q) : 24'd0);

        // Add -k[n-2] w as its complement plus one, the one in a free carry bit
        sum_a   = weighted[0] ^ weighted[1] ^ weighted[2];
        carry_a = {((weighted[0] & weighted[1]) | (weighted[0] & weighted[2]) | (weighted[1] & weighted[2])) << 1} | 24'd1;
        sum_b   = weighted[3] ^ weighted[4] ^ history_product;
        carry_b = ((weighted[3] & weighted[4]) | (weighted[3] & history_product) | (weighted[4] & history_product)) << 1;
        sum_c   = sum_a ^ carry_a ^ sum_b;
        carry_c = ((sum_a & carry_a) | (sum_a & sum_b) | (carry_a & sum_b)) << 1;
        sum_d   = sum_c ^ carry_c ^ carry_b;
        carry_d = ((sum_c & carry_c) | (sum_c & carry_b) | (carry_c & carry_b)) << 1;
        sum_e   = sum_d ^ carry_d ^ 24'd512;
        carry_e = ((sum_d & carry_d) | (sum_d & 24'd512) | (carry_d & 24'd512)) << 1;

        // Round by the carry out of the ten fraction bits
        round_carry = 11'(sum_e[9:0]) + 11'(carry_e[9:0]) > 11'd1023;
    end


    // Base k[n-1] - b - alpha term in carry-save form. The alpha term is
    // sum_e[23:10] + carry_e[23:10] + round_carry, so its negation is the two
    // complements plus 1 + !round_carry, and both bits go into free carry positions.
    logic [13:0] b_operand;
    logic [13:0] base_sum_a, base_carry_a, base_sum, base_carry;

    always_comb begin
        if (b_positive)
            b_operand = ~b_magnitude;
        else if (b_negative)
            b_operand = b_magnitude;
        else
            b_operand = '0;
        base_sum_a   = 14'(k_q) ^ b_operand ^ ~sum_e[23:10];
        base_carry_a = {14'((14'(k_q) & b_operand) | (14'(k_q) & ~sum_e[23:10]) | (b_operand & ~sum_e[23:10])) << 1}
                     | 14'(b_positive);
        base_sum     = base_sum_a ^ base_carry_a ^ ~carry_e[23:10];
        base_carry   = {14'((base_sum_a & base_carry_a) | (base_sum_a & ~carry_e[23:10])
                            | (base_carry_a & ~carry_e[23:10])) << 1} | 14'(!round_carry);
    end

    // Candidates for every comparator count, saturated and as thermometer codes
    logic [13:0]        level_operand;
    logic [13:0]        request_sum;
    logic [13:0]        request_carry;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [14:0]        request_wide;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [13:0] request [9];
    logic [8:0][10:0]   candidate;
    logic [8:0]         candidate_clamped;
    logic [8:0][63:0]   candidate_code;
    logic               request_full;
    logic [63:0]        code;
    logic [7:0]         coarse_above;
    logic [7:0]         coarse_equal;
    logic [7:0]         fine_above;

    always_comb begin
        for (int q = 0; q < 9; q++) begin
            // Subtract a level as its complement plus one, the one as the adder's carry in.
            // Below the dead zone the soft start adds its own step instead of the table's.
            if (q < 4 && starting_q)
                level_operand = q == 0 ? (mode_q ? START_FAST : START_ECONOMY)
                                       : (mode_q ? START_SLOW_FAST : START_SLOW_ECONOMY);
            else if (q < 4)
                level_operand = 14'(level_q[q]);
            else if (q > 4)
                level_operand = ~14'(level_q[8 - q]);
            else
                level_operand = '0;
            request_sum   = base_sum ^ base_carry ^ level_operand;
            request_carry = {14'((base_sum & base_carry) | (base_sum & level_operand)
                                 | (base_carry & level_operand)) << 1} | 14'd1;
            request_wide  = {request_sum, 1'b1} + {request_carry, q > 4};
            request[q]    = $signed(request_wide[14:1]);

            candidate_clamped[q] = request[q] < 0;
            if (request[q] < 0)
                candidate[q] = '0;
            else if (request[q] > K_MAX)
                candidate[q] = 11'(K_MAX);
            else
                candidate[q] = 11'(request[q]);

            // Decode from the request itself, so saturation stays off this path
            request_full = |request[q][12:10];
            for (int j = 0; j < 8; j++) begin
                coarse_above[j] = !request[q][13] & (request_full | request[q][9:7] > 3'(j));
                coarse_equal[j] = !request[q][13] & !request_full & request[q][9:7] == 3'(j);
                fine_above[j]   = request[q][6:4] > 3'(j);
            end
            for (int i = 0; i < 64; i++)
                code[i] = coarse_above[i / 8] | (coarse_equal[i / 8] & fine_above[i % 8]);
            candidate_code[q] = code;
        end
    end

    // k[n-1] w for the coming cycle, with the weight of the registered pins' mode
    logic [19:0] history_d;

    always_comb begin
        if (fast_pin_q)
            history_d = 20'(k_q) << 9;
        else
            history_d = (20'(k_q) << 5) + (20'(k_q) << 4) + (20'(k_q) << 2) + (20'(k_q) << 1);
    end

    // With q = 4 the request is k[n-1] less the b and alpha terms, so when both are zero k and
    // en keep their values. The alpha term rounds to zero when k[n-1] w - k[n-2] w lies in
    // [-512, 511]. That difference is taken from history_d rather than from the carry-save tree,
    // which keeps the test off the history path, and history_d has this cycle's weight only
    // while the mode holds, so a change of mode is never quiet.
    logic signed [20:0] alpha_difference;
    logic               quiet;

    always_comb begin
        alpha_difference = $signed({1'b0, history_d}) - $signed({1'b0, history_q});
        quiet = (!(b_positive || b_negative) || b_magnitude == '0)
              && (!alpha_on || (fast == mode_q && alpha_difference >= -21'sd512 && alpha_difference <= 21'sd511));
    end

    // Timed path from clk_cmp, kept apart so that synthesis can map it for speed
    logic [8:1]  at_least;
    logic [10:0] k_next;
    logic        clamp_next;
    logic        hold;
    logic [63:0] en_next;

    solver_select select (
        .comp       (comp_q),
        .candidate  (candidate),
        .clamped    (candidate_clamped),
        .code       (candidate_code),
        .quiet      (quiet),
        .at_least   (at_least),
        .k          (k_next),
        .clamp      (clamp_next),
        .hold       (hold),
        .en         (en_next)
    );

    // Comparator word
    always_ff @(posedge clk_cmp or negedge rst_n) begin
        if (!rst_n)
            comp_q <= 8'h0f;
        else
            comp_q <= comp;
    end

    // Registers that hold between changes of the words, the mode or k are loaded only
    // when their next value differs, so that synthesis can gate their clocks. The table
    // compares the word and mode it was made from rather than its own product, which
    // keeps the multiplier out of the clock gate's setup path. b_level_q follows a cycle
    // later (b_pending_q). From reset both tables and the stored word are zero, which is
    // the table of a zero word.
    logic [9:0] gain_word_q;
    logic       b_pending_q;
    logic       table_load;
    logic       limit_load;
    logic       history_load;

    always_comb begin
        table_load = (gain_word != gain_word_q) | (fast_pin_q != mode_q) | (ld_pin_q != ld_q);
        limit_load = 1'b0;
        for (int j = 0; j < 4; j++)
            limit_load = limit_load | (b_limit_d[j] != b_limit_q[j]);
        history_load = history_d != history_q;
    end

    // Update registers, with the mode taken for the next cycle. mode_changed_q marks the
    // first cycle of a new mode or ld_en, which runs with the history cleared.
    always_ff @(posedge clk_upd or negedge rst_n) begin
        if (!rst_n) begin
            clamped_q       <= 1'b0;
            starting_q      <= 1'b1;
            at_least_last_q <= 8'h0f;
            b_pending_q     <= 1'b0;
            mode_q          <= 1'b0;
            ld_q            <= 1'b0;
            mode_changed_q  <= 1'b0;
        end else begin
            clamped_q       <= clamp_next;
            starting_q      <= starting_q & !at_least[4];
            at_least_last_q <= at_least;
            b_pending_q     <= table_load;
            mode_q          <= fast_pin_q;
            ld_q            <= ld_pin_q;
            mode_changed_q  <= (fast_pin_q != mode_q) | (ld_pin_q != ld_q);
        end
    end

    // k and the header enables, which hold in a quiet cycle with four comparators above threshold
    logic [63:0] en_q;

    always_ff @(posedge clk_upd or negedge rst_n) begin
        if (!rst_n) begin
            k_q  <= '0;
            en_q <= '0;
        end else if (!hold) begin
            k_q  <= k_next;
            en_q <= en_next;
        end
    end

    // Half unit of economy mode on the top header
    // In economy mode k's first fractional bit turns unit 63 on from the fall of clk_upd to its
    // next rise, half a unit on average. The bit is taken at the fall of clk_cmp, which comes
    // while clk_upd is high and k_q and mode_q hold, and clk_upd alone starts and ends the
    // pulse, so it cannot glitch. Economy mode never needs unit 63 as a whole unit at 1 mA.
    logic half_q;

    always_ff @(negedge clk_cmp or negedge rst_n) begin
        if (!rst_n)
            half_q <= 1'b0;
        else
            half_q <= k_q[3] & !mode_q;
    end

    assign en = {en_q[63] | (half_q & !clk_upd), en_q[62:0]};

    // History
    always_ff @(posedge clk_upd or negedge rst_n) begin
        if (!rst_n)
            history_q <= '0;
        else if (history_load)
            history_q <= history_d;
    end

    // Level table and the word it was made from
    always_ff @(posedge clk_upd or negedge rst_n) begin
        if (!rst_n) begin
            gain_word_q <= '0;
            for (int j = 0; j < 4; j++)
                level_q[j] <= '0;
        end else if (table_load) begin
            gain_word_q <= gain_word;
            for (int j = 0; j < 4; j++)
                level_q[j] <= level_d[j];
        end
    end

    // b-share table, a cycle behind the level table
    always_ff @(posedge clk_upd or negedge rst_n) begin
        if (!rst_n) begin
            for (int j = 0; j < 4; j++)
                b_level_q[j] <= '0;
        end else if (table_load | b_pending_q) begin
            for (int j = 0; j < 4; j++)
                b_level_q[j] <= b_level_d[j];
        end
    end

    // Clamp limits of the b shares
    always_ff @(posedge clk_upd or negedge rst_n) begin
        if (!rst_n) begin
            for (int j = 0; j < 4; j++)
                b_limit_q[j] <= '0;
        end else if (limit_load) begin
            for (int j = 0; j < 4; j++)
                b_limit_q[j] <= b_limit_d[j];
        end
    end

endmodule

// Solver count and select

/* verilator lint_off DECLFILENAME */
module solver_select (
    input  logic [7:0]       comp,
    input  logic [8:0][10:0] candidate,
    input  logic [8:0]       clamped,
    input  logic [8:0][63:0] code,
    input  logic             quiet,
    output logic [8:1]       at_least,
    output logic [10:0]      k,
    output logic             clamp,
    output logic             hold,
    output logic [63:0]      en
);

    logic [4:0] low_at_least;
    logic [4:0] high_at_least;
    logic [8:0] count_is;

    // Sort each half of the word, then merge the halves
    assign low_at_least[0]  = 1'b1;
    assign low_at_least[1]  = |comp[3:0];
    assign low_at_least[2]  = (comp[0] & comp[1]) | (comp[0] & comp[2]) | (comp[0] & comp[3])
                            | (comp[1] & comp[2]) | (comp[1] & comp[3]) | (comp[2] & comp[3]);
    assign low_at_least[3]  = (comp[0] & comp[1] & comp[2]) | (comp[0] & comp[1] & comp[3])
                            | (comp[0] & comp[2] & comp[3]) | (comp[1] & comp[2] & comp[3]);
    assign low_at_least[4]  = &comp[3:0];
    assign high_at_least[0] = 1'b1;
    assign high_at_least[1] = |comp[7:4];
    assign high_at_least[2] = (comp[4] & comp[5]) | (comp[4] & comp[6]) | (comp[4] & comp[7])
                            | (comp[5] & comp[6]) | (comp[5] & comp[7]) | (comp[6] & comp[7]);
    assign high_at_least[3] = (comp[4] & comp[5] & comp[6]) | (comp[4] & comp[5] & comp[7])
                            | (comp[4] & comp[6] & comp[7]) | (comp[5] & comp[6] & comp[7]);
    assign high_at_least[4] = &comp[7:4];

    always_comb begin
        for (int j = 1; j < 9; j++) begin
            at_least[j] = 1'b0;
            for (int a = 0; a < 5; a++)
                if (j - a >= 0 && j - a < 5)
                    at_least[j] = at_least[j] | (low_at_least[a] & high_at_least[j - a]);
        end
    end

    // Pick k and its clamp flag by the one-hot count
    always_comb begin
        count_is[0] = !at_least[1];
        for (int q = 1; q < 8; q++)
            count_is[q] = at_least[q] & !at_least[q + 1];
        count_is[8] = at_least[8];
        k     = '0;
        clamp = 1'b0;
        for (int q = 0; q < 9; q++) begin
            k     = k | ({11{count_is[q]}} & candidate[q]);
            clamp = clamp | (count_is[q] & clamped[q]);
        end
        hold = quiet & count_is[4];
    end

    // The codes never rise with the count, because the table falls with it,
    // so the sorted word selects a code without a one-hot stage.
    always_comb begin
        en = code[8];
        for (int q = 0; q < 8; q++)
            en = en | ({64{!at_least[q + 1]}} & code[q]);
    end

endmodule
