// Long run of loop_logic alone at one N.F, for bench/logic_mash_check.py.

`timescale 1ps / 1ps

module logic_mash_check_tb;

    localparam int HALF_PERIOD_PS = 15625;

    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  n_int;
    logic [19:0] n_frac;
    logic [31:0] seed;
    logic [3:0]  p;
    logic        neg, sel, tie, hold, lms_reset;
    logic [5:0]  mag;
    logic [2:0]  band;
    logic [4:0]  trim;

    loop_logic dut (
        .div_clk, .rst_n, .n_int, .n_frac, .seed,
        .band_config(3'd5), .trim_config(5'd16), .tie_config(1'b0), .hold_config(1'b0),
        .lms_reset_config(1'b0), .cancel_enable(1'b1),
        .p, .neg, .mag, .sel, .band, .trim, .tie, .hold, .lms_reset, .e_cp()
    );

    always #HALF_PERIOD_PS div_clk = ~div_clk;

    // Run settings
    int          cycles, trace_cycles, trace_file;
    string       trace_name;

    initial begin
        if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("n_frac=%d", n_frac)
            || !$value$plusargs("seed=%d", seed) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("trace_cycles=%d", trace_cycles)
            || !$value$plusargs("trace=%s", trace_name)) begin
            $display("error: logic_mash_check_tb needs +n_int +n_frac +seed +cycles +trace_cycles +trace");
            $finish;
        end
        trace_file = $fopen(trace_name, "w");
        if (trace_file == 0) begin
            $display("error: cannot write %0s", trace_name);
            $finish;
        end
        $fdisplay(trace_file, "# cycle y e_cp code sel p");
        repeat (3) @(negedge div_clk);
        rst_n = 1'b1;
    end

    // Statistics
    // y and e_cp are read on the rising edge, before the registers take them.
    // code_raw outside -32 to 31 is a code the saturation had to clip.
    int          cycle = 0;
    int          max_abs_e_cp = 0, clipped = 0, unknown = 0;
    longint      sum_y = 0, sum_steer = 0;
    int          sampled_y, sampled_e_cp, code;
    logic        sampled = 1'b0;

    always @(posedge div_clk) begin
        if (rst_n) begin
            sampled_y = int'(dut.y);
            sampled_e_cp = int'(dut.e_cp);
            sampled = 1'b1;
            if (int'(dut.code_raw) > 31 || int'(dut.code_raw) < -32)
                clipped++;
        end
    end

    always @(negedge div_clk) begin
        if ((^{p, neg, mag, sel, band, trim, tie, hold, lms_reset}) === 1'bx)
            unknown++;
        if (sampled) begin
            sampled = 1'b0;
            sum_y += longint'(sampled_y);
            sum_steer += sel ? 1 : -1;
            code = neg ? -int'(mag) : int'(mag);
            if (sampled_e_cp > max_abs_e_cp)
                max_abs_e_cp = sampled_e_cp;
            if (-sampled_e_cp > max_abs_e_cp)
                max_abs_e_cp = -sampled_e_cp;
            if (cycle < trace_cycles)
                $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d", cycle, sampled_y, sampled_e_cp,
                          code, sel, p);
            cycle++;
            if (cycle == cycles) begin
                $fclose(trace_file);
                $display("summary cycles %0d max_abs_e_cp %0d clipped %0d sum_y %0d sum_steer %0d unknown %0d hold %0d tie %0d",
                         cycle, max_abs_e_cp, clipped, sum_y, sum_steer, unknown, hold, tie);
                $finish;
            end
        end
    end

endmodule
