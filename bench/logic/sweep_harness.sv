// Reduced loop around simsplit_logic for the monitor-phase sweep.

`timescale 1ps / 1fs

module sweep_harness (
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    input  logic [31:0] channel_khz,
    input  logic        slow_table,
    output logic [31:0] prdata,
    output logic        locked,
    output logic [31:0] cycle,
    output logic [31:0] lock_cycle,
    output logic [31:0] lock_falls
);

    localparam real T_REF_PS = 31250.0;
    localparam real DIV_HIGH_PS = 8000.0;
    localparam real VMID = 0.9;
    localparam real STEP = 0.15;
    localparam real CONTROL_LOW = 0.45;
    localparam real CONTROL_HIGH = 1.35;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic pready, pslverr, bias_en, ring_en, pfd_rst_n, neg, sel, tie, hold, lms_reset, preset_en;
    logic [3:0] p;
    logic [5:0] mag;
    logic [2:0] band;
    logic [4:0] trim;
    logic [1:0] preset_sel;

    simsplit_logic dut (
        .ref_clk, .rst_n, .div_clk,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .cal_high(1'b0), .cal_low(1'b0),
        .bias_en, .ring_en, .pfd_rst_n, .p, .neg, .mag, .sel, .band, .trim, .tie, .hold,
        .lms_reset, .preset_en, .preset_sel, .locked
    );

    always #(T_REF_PS / 2) ref_clk = ~ref_clk;

    // Ring, the nominal or slow band table of the analog model
    function automatic real band_frequency(input logic [2:0] b, input real v);
        real f_mid, k_vco, clipped;
        f_mid = 582.0e6 + 55.0e6 * b;
        case (b)
            3'd0: k_vco = 240.0e6;
            3'd1: k_vco = 255.0e6;
            3'd2: k_vco = 270.0e6;
            3'd3: k_vco = 285.0e6;
            3'd4: k_vco = 295.0e6;
            3'd5: k_vco = 300.0e6;
            3'd6: k_vco = 290.0e6;
            default: k_vco = 270.0e6;
        endcase
        if (slow_table) begin
            f_mid = 560.0e6 + 90.0e6 * b;
            k_vco = 150.0e6;
        end
        clipped = (v < CONTROL_LOW) ? CONTROL_LOW : (v > CONTROL_HIGH) ? CONTROL_HIGH : v;
        return f_mid + k_vco * (clipped - VMID);
    endfunction

    real control = VMID;
    real f_vco = 0.0;
    real target;

    // Control, one update a reference cycle
    // Once the detector is released the control moves a sixteenth of the way
    // to the channel's voltage each cycle, within the control window.
    always @(posedge ref_clk) begin
        if (preset_en)
            control = (preset_sel == 2'd1) ? VMID + STEP : (preset_sel == 2'd2) ? VMID - STEP : VMID;
        else if (pfd_rst_n) begin
            target = control + (channel_khz * 1.0e3 - band_frequency(band, control))
                     / (band_frequency(band, VMID + 0.1) - band_frequency(band, VMID)) * 0.1;
            target = (target < CONTROL_LOW) ? CONTROL_LOW : (target > CONTROL_HIGH) ? CONTROL_HIGH : target;
            control = control + (target - control) / 16.0;
        end
        f_vco = (bias_en && ring_en) ? band_frequency(band, control) : 0.0;
    end

    // Divider, modulus 16 + p read at each edge
    real modulus;
    always begin
        if (f_vco <= 0.0)
            @(posedge ref_clk);
        else begin
            modulus = 16.0 + p;
            div_clk = 1'b1;
            #(DIV_HIGH_PS) div_clk = 1'b0;
            #(modulus / f_vco * 1.0e12 - DIV_HIGH_PS);
        end
    end

    // Lock bookkeeping
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            lock_cycle <= '1;
        end else begin
            cycle <= cycle + 1;
            if (locked && lock_cycle == '1)
                lock_cycle <= cycle;
        end
    end

    always @(negedge locked or negedge rst_n) begin
        if (!rst_n)
            lock_falls <= '0;
        else
            lock_falls <= lock_falls + 1;
    end

endmodule
