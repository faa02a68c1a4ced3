// Digital side of simsplit. The sequencer on ref_clk brings the loop up
// through bias, band search, gain measurement, acquisition and cancellation to
// tracking, and the frequency monitor watches it there. loop_logic runs the
// MASH and the DAC code on div_clk and takes its configuration across the
// clock boundary from the sequencer.

`timescale 1ps / 1ps

module simsplit_logic
    import simsplit_logic_pkg::*;
(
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

    // The spice divider chain loads a modulus one cycle after the RTL's default
    // assumes, so the code is held back one div_clk cycle to stay aligned.
    localparam int CODE_DELAY = 1;

    localparam int CONFIG_WIDTH = 58;
    localparam logic [CONFIG_WIDTH-1:0] CONFIG_RESET = {1'b0, SEED_RESET, N_INT_RESET, N_FRAC_RESET};

    logic [4:0]  control;
    logic [4:0]  n_int;
    logic [19:0] n_frac;
    logic [2:0]  band_override_value;
    logic [4:0]  trim_override_value;
    logic [31:0] seed;
    logic        freq_written;

    state_t      state;
    logic        cancel_active, monitor_restart, monitor_flag;
    logic        loss_of_lock_set, search_timeout_set, cal_out_of_range;
    logic [9:0]  gain_difference;
    logic [10:0] monitor_count;
    logic [11:0] divider_count;
    logic        cal_high_synchronized, cal_low_synchronized;
    logic        near_integer_divider, near_integer;

    logic [CONFIG_WIDTH-1:0] config_delivered;
    logic        config_settled, config_captured;
    logic        loop_run, loop_rst_n;
    logic        loop_cancel_enable;
    logic [31:0] loop_seed;
    logic [4:0]  loop_n_int;
    logic [19:0] loop_n_frac;
    logic signed [20:0] e_cp;

    // Resets
    // Each clock domain leaves reset on its own clock. The divider domain is
    // released from the reference one, so its flops are reset even while
    // div_clk has not yet run.
    logic ref_rst_n, div_rst_n;

    reset_synchronizer reference_reset (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));
    reset_synchronizer divider_reset (.clk(div_clk), .arst_n(ref_rst_n), .rst_n(div_rst_n));

    // Registers
    apb_registers registers (
        .ref_clk, .rst_n(ref_rst_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .control, .n_int, .n_frac, .band_override_value, .trim_override_value, .seed, .freq_written,
        .state, .locked, .loss_of_lock_set, .cal_out_of_range, .search_timeout_set, .near_integer,
        .band, .trim, .monitor_count, .gain_difference
    );

    // Asynchronous inputs
    synchronizer #(.WIDTH(2)) cal_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d({cal_high, cal_low}), .q({cal_high_synchronized, cal_low_synchronized})
    );

    synchronizer near_integer_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(near_integer_divider), .q(near_integer)
    );

    // Divider edges on ref_clk
    divider_edge_counter #(.WIDTH(12)) edge_counter (
        .div_clk, .div_rst_n, .ref_clk, .ref_rst_n, .count(divider_count)
    );

    frequency_monitor monitor (
        .ref_clk, .rst_n(ref_rst_n), .restart(monitor_restart), .divider_count,
        .flag(monitor_flag), .last_count(monitor_count)
    );

    // Sequencer
    sequencer control_sequencer (
        .ref_clk, .rst_n(ref_rst_n),
        .enable(control[CTRL_ENABLE]), .cancel_enable(control[CTRL_CANCEL_ENABLE]),
        .lms_enable(control[CTRL_LMS_ENABLE]), .band_override(control[CTRL_BAND_OVERRIDE]),
        .trim_override(control[CTRL_TRIM_OVERRIDE]), .band_override_value, .trim_override_value,
        .integer_mode(n_frac == 20'd0), .freq_written,
        .divider_count, .near_integer, .cal_high(cal_high_synchronized), .cal_low(cal_low_synchronized),
        .monitor_flag,
        .state, .bias_en, .ring_en, .pfd_rst_n, .tie, .hold, .lms_reset, .preset_en, .preset_sel,
        .band, .trim, .cancel_active, .locked, .monitor_restart, .loss_of_lock_set,
        .search_timeout_set, .cal_out_of_range, .gain_difference
    );

    // Configuration to div_clk
    config_crossing #(.WIDTH(CONFIG_WIDTH), .RESET_VALUE(CONFIG_RESET)) loop_config (
        .ref_clk, .ref_rst_n, .div_clk, .div_rst_n,
        .wanted({cancel_active, seed, n_int, n_frac}),
        .settled(config_settled), .delivered(config_delivered), .captured(config_captured)
    );

    assign {loop_cancel_enable, loop_seed, loop_n_int, loop_n_frac} = config_delivered;

    // Loop release
    // The loop logic leaves reset only once the sequencer has left reset and the
    // configuration in flight has landed, so it takes the programmed seed.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            loop_run <= 1'b0;
        else if (state == STATE_RESET)
            loop_run <= 1'b0;
        else if (config_settled)
            loop_run <= 1'b1;
    end

    reset_synchronizer loop_reset (
        .clk(div_clk), .arst_n(ref_rst_n && loop_run), .rst_n(loop_rst_n)
    );

    // Divider-rate datapath
    // The static controls of loop_logic are left unused here, because the
    // sequencer drives band, trim, tie, hold and lms_reset on ref_clk, which runs
    // while the ring and so div_clk are still off.
    loop_logic #(.CODE_DELAY(CODE_DELAY)) datapath (
        .div_clk, .rst_n(loop_rst_n),
        .n_int(loop_n_int), .n_frac(loop_n_frac), .seed(loop_seed),
        .band_config(3'd0), .trim_config(5'd0), .tie_config(1'b1), .hold_config(1'b1),
        .lms_reset_config(1'b0), .cancel_enable(loop_cancel_enable),
        .p, .neg, .mag, .sel, .band(), .trim(), .tie(), .hold(), .lms_reset(), .e_cp
    );

    // Near-integer detection
    // The detector takes e_cp a cycle late, so its path starts at a flip-flop.
    // Synthesis merges this register with the requantizer's own copy.
    logic signed [20:0] e_cp_registered;

    always_ff @(posedge div_clk or negedge loop_rst_n) begin
        if (!loop_rst_n)
            e_cp_registered <= '0;
        else
            e_cp_registered <= e_cp;
    end

    near_integer_detector near_integer_detect (
        .div_clk, .rst_n(loop_rst_n), .restart(config_captured), .e_cp(e_cp_registered),
        .near_integer(near_integer_divider)
    );

endmodule
