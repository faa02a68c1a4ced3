// Bench-only top for ngspice d_cosim around loop_logic (never synthesized).

`timescale 1ps / 1ps

module logic_cosim (
    input  logic       div_clk,
    input  logic       rst_n,
    output logic [3:0] p,
    output logic       neg,
    output logic [5:0] mag,
    output logic       sel,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic       tie,
    output logic       hold,
    output logic       lms_reset
);

    logic [4:0]  n_int;
    logic [19:0] n_frac;
    logic [31:0] seed;
    logic [2:0]  band_config;
    logic [4:0]  trim_config;
    logic        tie_config, hold_config, lms_reset_config, cancel_enable;

    // The divider chain takes a modulus written after div_clk n for the cycle that
    // ends at div_pfd n + 2, one cycle later than the RTL's default assumes.
    logic [2:0] logic_band;
    logic [4:0] logic_trim;
    logic       clocked = 1'b0;

    loop_logic #(.CODE_DELAY(1)) dut (
        .div_clk, .rst_n, .n_int, .n_frac, .seed, .band_config, .trim_config,
        .tie_config, .hold_config, .lms_reset_config, .cancel_enable,
        .p, .neg, .mag, .sel, .band(logic_band), .trim(logic_trim), .tie, .hold, .lms_reset, .e_cp()
    );

    // Band and trim from time zero
    // In the product the sequencer writes band and trim thousands of cycles before the loop
    // tracks, so the bench drives the configured values until the logic's own registers take
    // them at its first div_clk after reset. Driven from that first clock alone, the pump's
    // trimmed sources were still coming up in the first DAC window.
    always @(posedge div_clk) if (rst_n) clocked <= 1'b1;
    assign band = clocked ? logic_band : band_config;
    assign trim = clocked ? logic_trim : trim_config;

    // Configuration
    // ngspice runs in the run folder, so both files are opened relative to it.
    // The deck writes logic_config.txt there before its tran line. A missing
    // file or key prints an error line, which fails the run.
    localparam int KEYS = 9;
    logic [8*16-1:0] key;
    logic [31:0] value;
    logic [KEYS-1:0] seen;
    int          config_file, trace_file, status;

    initial begin
        seen = '0;
        config_file = $fopen("logic_config.txt", "r");
        if (config_file == 0) begin
            $display("error: logic_cosim cannot open logic_config.txt in the run folder");
            $finish;
        end
        while (!$feof(config_file)) begin
            status = $fscanf(config_file, "%s %d\n", key, value);
            if (status == 2) begin
                case (key)
                    "n_int":     begin n_int            = value[4:0];  seen[0] = 1'b1; end
                    "n_frac":    begin n_frac           = value[19:0]; seen[1] = 1'b1; end
                    "seed":      begin seed             = value;       seen[2] = 1'b1; end
                    "band":      begin band_config      = value[2:0];  seen[3] = 1'b1; end
                    "trim":      begin trim_config      = value[4:0];  seen[4] = 1'b1; end
                    "tie":       begin tie_config       = value[0];    seen[5] = 1'b1; end
                    "hold":      begin hold_config      = value[0];    seen[6] = 1'b1; end
                    "lms_reset": begin lms_reset_config = value[0];    seen[7] = 1'b1; end
                    "cancel":    begin cancel_enable    = value[0];    seen[8] = 1'b1; end
                    default: $display("error: logic_config.txt has an unknown key %0s", key);
                endcase
            end else if (status != -1) begin
                $display("error: logic_config.txt has a line that does not read as a key and a number");
                $finish;
            end
        end
        $fclose(config_file);
        if (seen != '1) begin
            $display("error: logic_config.txt lacks a key (found mask %b of n_int n_frac seed band trim tie hold lms_reset cancel, last first)", seen);
            $finish;
        end
        $display("logic_cosim: n_int %0d n_frac %0d seed %0d band %0d trim %0d tie %0d hold %0d lms_reset %0d cancel %0d",
                 n_int, n_frac, seed, band_config, trim_config, tie_config, hold_config,
                 lms_reset_config, cancel_enable);
        trace_file = $fopen("logic_trace.txt", "w");
        $fdisplay(trace_file, "# cycle y e_cp code sel p");
    end

    // Cycle trace
    // y and e_cp are sampled on the rising edge, before the registers take
    // them, and written with the outputs they set half a cycle later.
    int          cycle = 0;
    logic        traced = 1'b0;
    logic signed [2:0]  trace_y;
    logic signed [20:0] trace_e_cp;

    always @(posedge div_clk) begin
        if (rst_n) begin
            trace_y    <= dut.y;
            trace_e_cp <= dut.e_cp;
            traced     <= 1'b1;
        end
    end

    always @(negedge div_clk) begin
        if (rst_n && traced) begin
            $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d", cycle, trace_y, trace_e_cp,
                      neg ? -$signed({1'b0, mag}) : $signed({1'b0, mag}), sel, p);
            $fflush(trace_file);
            cycle  = cycle + 1;
            traced = 1'b0;
        end
    end

endmodule
