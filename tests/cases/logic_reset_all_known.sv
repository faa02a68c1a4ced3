// simsplit_logic's ports with every output known after reset.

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

    logic [2:0] band_held;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            band_held <= 3'd0;
        else
            band_held <= band_held + 3'd1;

    assign band = band_held;
    assign prdata = '0;
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign {bias_en, ring_en, pfd_rst_n, neg, sel, tie, hold, lms_reset, preset_en} = '0;
    assign p = '0;
    assign locked = 1'b0;
    assign mag = '0;
    assign trim = '0;
    assign preset_sel = '0;

endmodule
