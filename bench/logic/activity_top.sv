// The logic with a switch that starts its VCD, for the power estimate.

`timescale 1ps / 1ps

module activity_top (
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
    output logic        locked,
    input  logic        dump_enable
);

    simsplit_logic logic_under_test (.*);

    // Dump from the first rise of dump_enable to the end of the run
    string vcd_path;

    always @(posedge dump_enable) begin
        if (!$value$plusargs("activity_vcd=%s", vcd_path))
            vcd_path = "activity.vcd";
        $dumpfile(vcd_path);
        $dumpvars(0, logic_under_test);
    end

endmodule
