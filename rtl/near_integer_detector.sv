// Flags a near-integer channel on div_clk. It sums abs(e_cp) over blocks of
// 1024 divider cycles and sets near_integer for the next block when the mean
// was below 1/16 of a VCO period (e_cp is in 2^-20 VCO periods). The flag is a
// level that changes at most once a block, so the reference side takes it
// through a plain two-flop synchronizer.

`timescale 1ps / 1ps

module near_integer_detector (
    input  logic               div_clk,
    input  logic               rst_n,
    input  logic               restart,
    input  logic signed [20:0] e_cp,
    output logic               near_integer
);

    localparam int BLOCK_BITS = 10;
    localparam logic [30:0] THRESHOLD = 31'd1 << (BLOCK_BITS + 16);

    logic [BLOCK_BITS-1:0] cycle;
    logic [30:0] sum, sum_next, sum_positive, sum_negative;
    logic [19:0] low_inverted;
    logic        below_positive, below_negative, below;

    // Sum for either sign of e_cp
    // e_cp's sign comes last out of the MASH, so both sums run beside it and
    // the sign only picks one. A negative e_cp adds 2^20 less its low bits.
    // The low bits are inverted in a net of their own, because an inversion
    // inside the 31-bit cast would widen first and set the upper bits too.
    assign sum_positive = sum + 31'(e_cp[19:0]);
    assign low_inverted = ~e_cp[19:0];
    assign sum_negative = sum + 31'(low_inverted) + 31'd1;
    assign below_positive = sum_positive < THRESHOLD;
    assign below_negative = sum_negative < THRESHOLD;
    assign sum_next = e_cp[20] ? sum_negative : sum_positive;
    assign below = e_cp[20] ? below_negative : below_positive;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            sum          <= '0;
            near_integer <= 1'b0;
        end else if (restart) begin
            cycle <= '0;
            sum   <= '0;
        end else begin
            cycle <= cycle + 1'b1;
            if (cycle == '1) begin
                near_integer <= below;
                sum          <= '0;
            end else begin
                sum <= sum_next;
            end
        end
    end

endmodule
