// loop_logic with CODE_DELAY 1 and 2 against CODE_DELAY 0 held back by hand.

`timescale 1ps / 1ps

module code_delay_tb;

    localparam int RUNS = 12;
    localparam int CYCLES = 4000;

    logic        div_clk = 1'b0, rst_n = 1'b0;
    logic [4:0]  n_int = 5'd21;
    logic [19:0] n_frac = 20'd943718;
    logic [31:0] seed = 32'd1;
    logic        cancel_enable = 1'b1;

    logic [3:0]  p [3];
    logic        neg [3], sel [3];
    logic [5:0]  mag [3];
    logic signed [20:0] e_cp [3];

    for (genvar d = 0; d < 3; d++) begin : delay
        loop_logic #(.CODE_DELAY(d)) dut (
            .div_clk, .rst_n, .n_int, .n_frac, .seed, .band_config(3'd0), .trim_config(5'd0),
            .tie_config(1'b0), .hold_config(1'b0), .lms_reset_config(1'b0), .cancel_enable,
            .p(p[d]), .neg(neg[d]), .mag(mag[d]), .sel(sel[d]), .band(), .trim(), .tie(), .hold(),
            .lms_reset(), .e_cp(e_cp[d])
        );
    end

    always #500 div_clk = ~div_clk;

    // Reference held back by one and two edges
    logic [7:0]  code_one, code_two;
    logic signed [20:0] e_cp_one;
    int checks = 0, mismatches = 0;

    always @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            code_one <= '0;
            code_two <= '0;
            e_cp_one <= '0;
        end else begin
            code_one <= {sel[0], neg[0], mag[0]};
            code_two <= code_one;
            e_cp_one <= e_cp[0];
        end
    end

    always @(posedge div_clk) begin
        #1;
        checks++;
        if (p[1] !== p[0] || p[2] !== p[0] || {sel[1], neg[1], mag[1]} !== code_one
                || {sel[2], neg[2], mag[2]} !== code_two || e_cp[1] !== e_cp[0] || e_cp[2] !== e_cp[0]
                || (rst_n && delay[1].dut.requant_error !== e_cp_one)) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch at %0t ps: p %0d %0d %0d code %h %h %h %h %h", $time, p[0], p[1], p[2],
                         code_one, {sel[1], neg[1], mag[1]}, code_two, {sel[2], neg[2], mag[2]}, delay[1].dut.requant_error);
        end
    end

    // Random channels, seeds and cancel toggles
    // Every fifth run takes a zero seed and every seventh an integer channel.
    int random_state = 20260;

    initial begin
        void'($urandom(random_state));
        for (int run = 0; run < RUNS; run++) begin
            rst_n = 1'b0;
            seed = (run % 5 == 0) ? 32'd0 : $urandom;
            n_int = 5'(17 + $urandom % 8);
            n_frac = (run % 7 == 3) ? 20'd0 : 20'($urandom);
            cancel_enable = (run % 3 != 1);
            #2300 rst_n = 1'b1;
            repeat (CYCLES) begin
                @(negedge div_clk);
                if ($urandom % 800 == 0)
                    n_frac = ($urandom % 3 == 0) ? 20'd0 : 20'($urandom);
                if ($urandom % 600 == 0)
                    cancel_enable = ~cancel_enable;
            end
        end
        $display("code_delay_tb: %0d checks, %0d mismatches", checks, mismatches);
        $finish;
    end

endmodule
