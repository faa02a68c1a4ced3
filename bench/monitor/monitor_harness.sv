// Frequency monitor, edge counter and MASH of the logic, for the monitor bench.

`timescale 1ps / 1ps

module monitor_harness (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    output logic [3:0]  p,
    output logic        flag,
    output logic [10:0] last_count
);

    logic [11:0] divider_count;

    loop_logic mash (
        .div_clk, .rst_n, .n_int, .n_frac, .seed(32'd1),
        .band_config(3'd0), .trim_config(5'd16), .tie_config(1'b1), .hold_config(1'b1),
        .lms_reset_config(1'b0), .cancel_enable(1'b0),
        .p, .neg(), .mag(), .sel(), .band(), .trim(), .tie(), .hold(), .lms_reset(), .e_cp()
    );

    divider_edge_counter #(.WIDTH(12)) edge_counter (
        .div_clk, .div_rst_n(rst_n), .ref_clk, .ref_rst_n(rst_n), .count(divider_count)
    );

    frequency_monitor monitor (
        .ref_clk, .rst_n, .restart, .divider_count, .flag, .last_count
    );

endmodule
