// Digital side of simsplit. The sequencer on ref_clk brings the loop up
// through bias, band search, gain measurement, acquisition and cancellation to
// tracking, and the frequency monitor watches it there. loop_logic runs the
// MASH and the DAC code on div_clk and takes its configuration across the
// clock boundary from the sequencer.

`timescale 1ps / 1ps

module simsplit_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        cal_high,
    input  logic        cal_low,

    output logic        bias_en,
    output logic        ring_en,
    output logic        pfd_rst_n,
    output logic [3:0]  p,
    output logic        neg,
    output logic [5:0]  mag,
    output logic        sel,
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic        tie,
    output logic        hold,
    output logic        lms_reset,
    output logic        preset_en,
    output logic [1:0]  preset_sel,
    output logic        locked
);

    // Stub: every output at its reset value until the sequencer lands.
    assign prdata     = '0;
    assign pready     = 1'b1;
    assign pslverr    = 1'b0;
    assign bias_en    = 1'b0;
    assign ring_en    = 1'b0;
    assign pfd_rst_n  = 1'b0;
    assign p          = '0;
    assign neg        = 1'b0;
    assign mag        = '0;
    assign sel        = 1'b0;
    assign band       = '0;
    assign trim       = '0;
    assign tie        = 1'b1;
    assign hold       = 1'b1;
    assign lms_reset  = 1'b1;
    assign preset_en  = 1'b0;
    assign preset_sel = '0;
    assign locked     = 1'b0;

endmodule
