// Runs the loop's datapath on div_clk. A dithered MASH 1-1 sets the divider
// modulus, and its second accumulator's residue gives the pump error
// e_cp = e2[n-1] - e2[n] in VCO periods. A first-order error-feedback
// requantizer turns 30 e_cp into the DAC's sign-and-magnitude code, and sel
// steers pump and DAC to the half given by the sign of e_cp. CODE_DELAY holds
// code and sel back by whole div_clk cycles so that they reach the comparison
// whose division cycle set them (1 for the four-cell chain in spice/, which loads
// the modulus a cycle late), and div_clk must rise after the DAC window has
// closed, or code and sel would change inside it.

`timescale 1ps / 1ps

module loop_logic #(
    parameter int CODE_DELAY = 0
) (
    input  logic        div_clk,
    input  logic        rst_n,

    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic [31:0] seed,
    input  logic [2:0]  band_config,
    input  logic [4:0]  trim_config,
    input  logic        tie_config,
    input  logic        hold_config,
    input  logic        lms_reset_config,
    input  logic        cancel_enable,

    output logic [3:0]  p,
    output logic        neg,
    output logic [5:0]  mag,
    output logic        sel,
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic        tie,
    output logic        hold,
    output logic        lms_reset,
    output logic signed [20:0] e_cp
);

    localparam int FRACTION_BITS = 20;
    localparam logic [31:0] SEED_DEFAULT = 32'h0000_0001;
    localparam logic signed [26:0] ONE_LSB = 27'sd1 <<< FRACTION_BITS;
    localparam logic signed [21:0] RESIDUE_MAX = 22'sd1048575;
    localparam logic signed [21:0] RESIDUE_MIN = -22'sd1048576;

    // 32-bit Fibonacci LFSR, taps 32 22 2 1, sixteen steps a cycle
    function automatic logic [31:0] lfsr_advance(input logic [31:0] state);
        logic [31:0] next;
        next = state;
        for (int i = 0; i < 16; i++)
            next = {next[30:0], next[31] ^ next[21] ^ next[1] ^ next[0]};
        return next;
    endfunction

    logic [31:0] lfsr_ahead;
    logic        seeded;
    logic [19:0] acc1, acc2;
    logic        carry2_last;
    logic signed [21:0] residue;

    logic [31:0] seed_state, lfsr_now;
    logic        mash_dither, steer_random;
    logic [7:0]  requant_dither;
    logic        integer_mode;
    logic [20:0] sum1_running, sum1_first, sum1, sum2;
    logic        carry1, carry2;
    logic [19:0] acc1_next, acc2_next;
    logic signed [2:0]  y;
    logic [3:0]  modulus;

    // Dither bits
    // The LFSR register runs one step ahead, so the dither bits come straight
    // from flip-flops. Only the first cycle after reset steps the seed through
    // logic. The seed is taken on that edge, so a run is repeatable from its
    // configuration alone, and a zero seed would stall the LFSR.
    assign seed_state = lfsr_advance(seed == 32'd0 ? SEED_DEFAULT : seed);
    assign lfsr_now = seeded ? lfsr_ahead : seed_state;
    assign mash_dither = lfsr_ahead[0];
    assign steer_random = lfsr_now[1];
    assign requant_dither = lfsr_now[15:8];

    // MASH 1-1
    // Both accumulators are zero in the first cycle, so both sums are n_frac plus
    // the seed's dither bit. We select that after the adders, which keeps the
    // seed's sixteen LFSR steps off the carry chains.
    assign integer_mode = (n_frac == 20'd0);
    assign sum1_running = {1'b0, acc1} + {1'b0, n_frac} + {20'd0, mash_dither};
    assign sum1_first = seed_state[0] ? {1'b0, n_frac} + 21'd1 : {1'b0, n_frac};
    assign sum1 = seeded ? sum1_running : sum1_first;

    // Second accumulator
    // The second sum's carry is taken from one sum of all three operands less
    // the first carry, so the two carry chains run side by side, not in series.
    logic [21:0] sum_both;
    logic        carry2_running;

    assign sum_both = {2'b00, acc1} + {2'b00, n_frac} + {2'b00, acc2} + {21'd0, mash_dither};
    assign carry2_running = sum_both[21] || (sum_both[20] && !sum1_running[20]);
    assign sum2 = seeded ? {carry2_running, sum_both[19:0]} : {1'b0, sum1_first[19:0]};
    assign carry1 = sum1[20] && !integer_mode;
    assign carry2 = sum2[20] && !integer_mode;
    assign acc1_next = integer_mode ? '0 : sum1[19:0];
    assign acc2_next = integer_mode ? '0 : sum2[19:0];
    assign y = integer_mode ? '0 : $signed({2'b00, carry1}) + $signed({2'b00, carry2})
                                   - $signed({2'b00, carry2_last});

    // e_cp
    // This is carry2 x 2^20 - acc1_next. Its low bits are -acc1_next, which we
    // add up from the inverted operands beside the first sum rather than negate
    // after it. The sign is set by carry2 and whether those bits are zero.
    logic [19:0] negated_running, negated_first, negated;

    assign negated_running = ~acc1 + ~n_frac + (mash_dither ? 20'd1 : 20'd2);
    assign negated_first = ~n_frac + (seed_state[0] ? 20'd0 : 20'd1);
    assign negated = seeded ? negated_running : negated_first;
    assign e_cp = integer_mode ? '0 : {carry2 ^ (negated != 20'd0), negated};

    // Modulus
    // This is n_int + y. n_int less the last carry is ready early, so the two
    // late carries only pick one of three sums.
    logic [3:0] modulus_base;

    assign modulus_base = 4'(n_int) - 4'(carry2_last && !integer_mode);
    always_comb begin
        if (integer_mode)
            modulus = 4'(n_int);
        else if (carry1 && carry2)
            modulus = modulus_base + 4'd2;
        else if (carry1 || carry2)
            modulus = modulus_base + 4'd1;
        else
            modulus = modulus_base;
    end

    // Loop state
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr_ahead  <= SEED_DEFAULT;
            seeded      <= 1'b0;
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            p           <= '0;
        end else begin
            lfsr_ahead  <= lfsr_advance(lfsr_now);
            seeded      <= 1'b1;
            acc1        <= acc1_next;
            acc2        <= acc2_next;
            carry2_last <= carry2;
            p           <= modulus;
        end
    end

    // Requantizer inputs
    // With any CODE_DELAY, its first cycle is spent here, ahead of the
    // requantizer, rather than behind it. The residue then updates one cycle
    // later too, so code and sel come out on the same edge with the same value.
    localparam int OUTPUT_STAGES = (CODE_DELAY == 0) ? 1 : CODE_DELAY;

    logic signed [20:0] requant_error;
    logic [7:0]  requant_offset;
    logic        requant_steer_random;
    logic        requant_enable;

    if (CODE_DELAY == 0) begin : unregistered_input
        assign requant_error = e_cp;
        assign requant_offset = requant_dither;
        assign requant_steer_random = steer_random;
        assign requant_enable = cancel_enable && !integer_mode;
    end else begin : registered_input
        always_ff @(posedge div_clk or negedge rst_n) begin
            if (!rst_n) begin
                requant_error        <= '0;
                requant_offset       <= '0;
                requant_steer_random <= 1'b0;
                requant_enable       <= 1'b0;
            end else begin
                requant_error        <= e_cp;
                requant_offset       <= requant_dither;
                requant_steer_random <= steer_random;
                requant_enable       <= cancel_enable && !integer_mode;
            end
        end
    end

    // Error-feedback requantizer
    // The code is the top of total plus the dither byte at bits 12 to 19, as in
    // the golden model. The residue is the low 20 bits of total, signed by the
    // carry that the dither added at bit 20. That is total minus code x 2^20
    // whenever the code is not saturated.
    //
    // Each sum takes 32 e_cp, 2 e_cp, the residue and the dither as operands of
    // its own, so synthesis builds it as one carry-save tree and one carry
    // chain. With 30 e_cp formed first and shared, the code went through two
    // carry chains and the negation after them, which took the whole div_clk
    // period at the slow corner. The magnitude of a negative code comes from a
    // sum of its own for the same reason.
    logic signed [26:0] error_wide, residue_wide, offset_wide;
    logic signed [26:0] total, dithered, negative_dithered;
    logic signed [6:0]  total_high, code_raw;
    logic [19:0] total_low;
    logic        dither_carry;
    logic        saturated_high, saturated_low;
    logic [5:0]  code_magnitude, code_negated;
    logic signed [21:0] residue_next;
    logic        steer;
    logic        neg_next;
    logic [5:0]  mag_next;

    assign error_wide = 27'(requant_error);
    assign residue_wide = 27'(residue);
    assign offset_wide = 27'({requant_offset, 12'd0});
    assign total = (error_wide <<< 5) - (error_wide <<< 1) + residue_wide;
    assign dithered = (error_wide <<< 5) - (error_wide <<< 1) + residue_wide + offset_wide;
    assign total_high = total[26:20];
    assign total_low = total[19:0];
    assign code_raw = dithered[26:20];
    assign dither_carry = dithered[20] ^ total[20];

    // Code
    // -code is ceil(-dithered / 2^20), the top of -dithered + 2^20 - 1.
    assign negative_dithered = (error_wide <<< 1) - (error_wide <<< 5) - residue_wide - offset_wide
                             + 27'sd1048575;
    assign saturated_high = (code_raw > 7'sd31);
    assign saturated_low = (code_raw < -7'sd32);
    assign code_magnitude = 6'(code_raw);
    assign code_negated = negative_dithered[25:20];

    always_comb begin
        // The residue is clamped to one LSB either side. That only acts after a
        // saturated code, and it keeps the feedback from winding up there.
        if (saturated_high) begin
            neg_next = 1'b0;
            mag_next = 6'd31;
            residue_next = (total_high >= 7'sd32) ? RESIDUE_MAX : $signed({2'b00, total_low});
        end else if (saturated_low) begin
            neg_next = 1'b1;
            mag_next = 6'd32;
            residue_next = (total_high <= -7'sd34) ? RESIDUE_MIN : $signed({2'b11, total_low});
        end else begin
            neg_next = code_raw[6];
            mag_next = code_raw[6] ? code_negated : code_magnitude;
            residue_next = $signed({{2{dither_carry}}, total_low});
        end
        if (!requant_enable) begin
            neg_next = 1'b0;
            mag_next = '0;
            residue_next = '0;
        end
    end

    // Steering bit
    // 30 e_cp lies within one LSB exactly when abs(e_cp) <= 34952.
    always_comb begin
        if (requant_error < 21'sd34953 && requant_error > -21'sd34953)
            steer = requant_steer_random;
        else
            steer = (requant_error > 0);
    end

    // Code and sel
    logic [7:0] code_stage [OUTPUT_STAGES];

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            for (int i = 0; i < OUTPUT_STAGES; i++)
                code_stage[i] <= '0;
        end else begin
            residue       <= residue_next;
            code_stage[0] <= {steer, neg_next, mag_next};
            for (int i = 1; i < OUTPUT_STAGES; i++)
                code_stage[i] <= code_stage[i - 1];
        end
    end

    assign {sel, neg, mag} = code_stage[OUTPUT_STAGES - 1];

    // Static controls
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= '0;
            trim      <= '0;
            tie       <= 1'b1;
            hold      <= 1'b1;
            lms_reset <= 1'b1;
        end else begin
            band      <= band_config;
            trim      <= trim_config;
            tie       <= tie_config | integer_mode;
            hold      <= hold_config | integer_mode;
            lms_reset <= lms_reset_config;
        end
    end

endmodule
