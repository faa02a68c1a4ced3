// The logic that acts in the loop once per reference cycle. A dithered MASH 1-1
// sets the divider modulus, and its second accumulator's residue gives the
// charge-pump error e_cp = e2[n-1] - e2[n] in VCO periods. A first-order
// error-feedback requantizer turns 30 e_cp into the DAC's sign-and-magnitude
// code, and sel steers pump and DAC to the half given by the sign of e_cp.
//
// Alignment: P, code and sel computed from y[n] are registered on the same
// div_clk rising edge n, and e_cp[n] already includes y[n]. The code must reach
// the comparison whose division cycle y[n] set. With a divider that loads P for
// the cycle ending at the next div_pfd edge that is CODE_DELAY = 0; the
// four-cell chain in spice/ loads it one cycle later, at div_pfd n + 2, so the
// loop instantiates CODE_DELAY = 1. Each CODE_DELAY cycle holds code and sel
// back by one div_clk period. div_clk must rise after the DAC window of the
// current comparison has closed, or code and sel would change inside it. The
// configuration inputs are quasi-static and sampled on div_clk like any other
// input. With CODE_DELAY of 1 or more, the first delay stage sits ahead of the
// requantizer, so the MASH and the requantizer each get a div_clk cycle.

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
    // e_cp = acc2 - acc2_next is written as carry2 x 2^20 - acc1_next, the same
    // value without a second subtraction behind the two accumulators.
    assign integer_mode = (n_frac == 20'd0);
    // Both accumulators are zero in the first cycle, so both sums are n_frac plus
    // the seed's dither bit. We select that after the adders, which keeps the
    // seed's sixteen LFSR steps off the two carry chains.
    assign sum1_running = {1'b0, acc1} + {1'b0, n_frac} + {20'd0, mash_dither};
    assign sum1_first = seed_state[0] ? {1'b0, n_frac} + 21'd1 : {1'b0, n_frac};
    assign sum1 = seeded ? sum1_running : sum1_first;
    assign sum2 = seeded ? {1'b0, acc2} + {1'b0, sum1_running[19:0]} : {1'b0, sum1_first[19:0]};
    assign carry1 = sum1[20] && !integer_mode;
    assign carry2 = sum2[20] && !integer_mode;
    assign acc1_next = integer_mode ? '0 : sum1[19:0];
    assign acc2_next = integer_mode ? '0 : sum2[19:0];
    assign y = integer_mode ? '0 : $signed({2'b00, carry1}) + $signed({2'b00, carry2})
                                   - $signed({2'b00, carry2_last});
    assign e_cp = integer_mode ? '0 : 21'($signed({2'b00, carry2, 20'd0}) - $signed({3'b000, acc1_next}));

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
    // The dither byte only enters the code through the carry it adds at bit 20,
    // so we take that carry from an 8-bit sum and leave the residue as the low
    // 20 bits of total. That is total minus code x 2^20 whenever the code is
    // not saturated, and it keeps the residue loop to one wide adder.
    logic signed [26:0] total, remainder;
    logic signed [21:0] total_low;
    logic        dither_carry;
    logic signed [6:0]  code_raw;
    logic signed [5:0]  code;
    logic signed [21:0] residue_next;
    logic        steer;
    logic        neg_next;
    logic [5:0]  mag_next;

    assign total = ($signed(27'(requant_error)) <<< 5) - ($signed(27'(requant_error)) <<< 1) + 27'(residue);
    assign dither_carry = 1'(({1'b0, total[19:12]} + {1'b0, requant_offset}) >> 8);
    assign code_raw = total[26:20] + 7'(dither_carry);
    assign total_low = $signed({{2{dither_carry}}, total[19:0]});

    always_comb begin
        // The residue is clamped to one LSB either side. That only acts after a
        // saturated code, and it keeps the feedback from winding up there.
        if (code_raw > 7'sd31) begin
            code = 6'sd31;
            remainder = total - (27'sd31 <<< FRACTION_BITS);
        end else if (code_raw < -7'sd32) begin
            code = -6'sd32;
            remainder = total + (27'sd32 <<< FRACTION_BITS);
        end else begin
            code = 6'(code_raw);
            remainder = 27'(total_low);
        end
        if (remainder > 27'(RESIDUE_MAX))
            residue_next = RESIDUE_MAX;
        else if (remainder < 27'(RESIDUE_MIN))
            residue_next = RESIDUE_MIN;
        else
            residue_next = 22'(remainder);
        if (!requant_enable) begin
            code = '0;
            residue_next = '0;
        end
        neg_next = (code < 0);
        mag_next = neg_next ? 6'(-code) : 6'(code);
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
