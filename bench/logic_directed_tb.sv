// Directed run of simsplit_logic around a rough oscillator model (Icarus).

`timescale 1ps / 1ps

module logic_directed_tb;

    import simsplit_logic_pkg::*;

    localparam real REF_PERIOD = 31250.0;
    localparam real GAIN_HZ_PER_VOLT = 250.0e6;

    logic        ref_clk = 1'b0, div_clk = 1'b0, rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        cal_high = 1'b0, cal_low = 1'b0;
    logic        bias_en, ring_en, pfd_rst_n, neg, sel, tie, hold, lms_reset, preset_en, locked;
    logic [3:0]  p;
    logic [5:0]  mag;
    logic [2:0]  band;
    logic [4:0]  trim;
    logic [1:0]  preset_sel;

    simsplit_logic dut (.*);

    // Oscillator model
    // Bands sit 40 MHz apart from 570 MHz at vmid. With the PFD running the
    // divider output is taken as locked to the reference, offset by
    // lock_error (a fraction of the frequency).
    real n_ratio = 21.9;
    real lock_error = 0.0;
    real control;
    real vco_hz, half_period;

    always @* begin
        if (!preset_en)
            control = 0.0;
        else if (preset_sel == PRESET_HIGH)
            control = 0.15;
        else if (preset_sel == PRESET_LOW)
            control = -0.15;
        else
            control = 0.0;
    end

    always #(REF_PERIOD / 2.0) ref_clk = !ref_clk;

    initial begin
        #1000;
        forever begin
            vco_hz = 570.0e6 + 40.0e6 * band + GAIN_HZ_PER_VOLT * control;
            if (pfd_rst_n)
                half_period = REF_PERIOD * (1.0 - lock_error) / 2.0;
            else
                half_period = 0.5e12 * n_ratio / vco_hz;
            if (ring_en)
                #(half_period) div_clk = !div_clk;
            else
                #(REF_PERIOD) div_clk = div_clk;
        end
    end

    // Checks
    int failures = 0;

    task automatic check(input string what, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %0t ns: %s", $time / 1000, what);
        end else begin
            $display("pass %0t ns: %s", $time / 1000, what);
        end
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
        @(posedge ref_clk);
        psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(negedge ref_clk);
        error = pslverr;
        @(posedge ref_clk);
        psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge ref_clk);
        psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(negedge ref_clk);
        data = prdata;
        @(posedge ref_clk);
        psel <= 1'b0; penable <= 1'b0;
    endtask

    task automatic wait_state(input state_t wanted, input int limit);
        int cycles = 0;
        while (dut.state != wanted && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
        check($sformatf("state %0d reached within %0d cycles (took %0d)", wanted, limit, cycles),
              dut.state == wanted);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    logic        error;
    logic [31:0] data;
    int          held;

    initial begin
        // Reset with div_clk idle
        rst_n = 1'b0;
        cycles(3);
        check("outputs known in reset",
              !$isunknown({prdata, pready, pslverr, bias_en, ring_en, pfd_rst_n, p, neg, mag, sel,
                           band, trim, tie, hold, lms_reset, preset_en, preset_sel, locked}));
        rst_n = 1'b1;
        cycles(3);
        check("outputs known after reset",
              !$isunknown({prdata, pready, pslverr, bias_en, ring_en, pfd_rst_n, p, neg, mag, sel,
                           band, trim, tie, hold, lms_reset, preset_en, preset_sel, locked}));
        check("reset state holds everything off",
              !bias_en && !ring_en && !pfd_rst_n && tie && hold && lms_reset && !preset_en && !locked);

        // Trim rule over every difference
        held = 0;
        for (int difference = 0; difference < 4096; difference++) begin
            int expected;
            expected = (difference == 0) ? 31 : (32 * GAIN_COUNT_NOMINAL + difference) / (2 * difference);
            expected = (expected > 31) ? 31 : (expected < 1) ? 1 : expected;
            if (dut.control_sequencer.trim_from_difference(12'(difference)) != 5'(expected))
                held++;
        end
        check($sformatf("trim rule at every difference (%0d wrong)", held), held == 0);

        // Registers
        apb_read(ADDR_FREQ, data);
        check("FREQ resets to 21.9", data == {7'd0, 5'd21, 20'd943718});
        apb_read(ADDR_SEED, data);
        check("SEED resets to 1", data == 32'd1);
        apb_write(ADDR_FREQ, {7'd0, 5'd25, 20'd1}, error);
        check("FREQ above 25 refused with pslverr", error === 1'b1);
        apb_write(ADDR_FREQ, {7'd0, 5'd18, 20'd786431}, error);
        check("FREQ just below 18.75 refused", error === 1'b1);
        apb_read(ADDR_FREQ, data);
        check("refused FREQ keeps 21.9", data == {7'd0, 5'd21, 20'd943718});
        apb_read(ADDR_STATUS, data);
        check("bad_write set", data[STATUS_BAD_WRITE] == 1'b1);
        apb_write(ADDR_STATUS, 32'd1 << STATUS_BAD_WRITE, error);
        apb_read(ADDR_STATUS, data);
        check("bad_write cleared by writing 1", data[STATUS_BAD_WRITE] == 1'b0);
        apb_write(ADDR_FREQ, {7'd0, 5'd18, 20'd786432}, error);
        check("FREQ 18.75 accepted", error === 1'b0);
        apb_write(ADDR_FREQ, {7'd0, 5'd21, 20'd943718}, error);
        apb_write(ADDR_SEED, 32'h1234_5678, error);

        // Start-up
        apb_write(ADDR_CTRL, 32'h7, error);
        wait_state(STATE_BIAS, 10);
        cycles(2);
        check("bias: bias and ring on, preset at vmid, tied, integrator reset",
              bias_en && ring_en && preset_en && preset_sel == PRESET_MID && tie && lms_reset && !pfd_rst_n);
        wait_state(STATE_SEARCH, 140);
        check("loop logic released with the programmed seed",
              dut.loop_rst_n && dut.datapath.seeded && dut.loop_seed == 32'h1234_5678);
        wait_state(STATE_GAIN, 600);
        cycles(2);
        check("search keeps band 3 for 700.8 MHz", band == 3'd3);
        cycles(10);
        check("gain: preset high first", preset_en && preset_sel == PRESET_HIGH);
        cycles(1040);
        check("gain: preset low second", preset_en && preset_sel == PRESET_LOW);
        wait_state(STATE_ACQUIRE, 1100);
        check("gain: trim 16 at 250 MHz/V", trim == 5'd16);
        check("band 3 kept after search", band == 3'd3);
        apb_read(ADDR_MEASURE, data);
        $display("MEASURE band %0d trim %0d monitor %0d difference %0d",
                 data[2:0], data[7:3], data[18:8], data[28:19]);
        check("gain difference 109 or 110", data[28:19] == 10'd109 || data[28:19] == 10'd110);
        cycles(3);
        check("acquire: PFD on, preset off, tied, held", pfd_rst_n && !preset_en && tie && hold);
        wait_state(STATE_CANCEL, 600);
        check("locked", locked);
        wait_state(STATE_TRACK, 70);
        cycles(3);
        check("track: tie open, LMS free", !tie && !hold && !lms_reset);

        // Range trips
        for (int trip = 1; trip <= 3; trip++) begin
            cal_high = 1'b1;
            held = 0;
            while (!hold && held < 200) begin
                @(posedge ref_clk);
                held++;
            end
            cal_high = 1'b0;
            check($sformatf("trip %0d after 64 cycles of cal_high (took %0d)", trip, held), held >= 64 && held <= 70);
            cycles(3);
            check($sformatf("trip %0d: tied, integrator reset", trip), tie && lms_reset);
            if (trip < 3) begin
                held = 0;
                while (hold && held < 2000) begin
                    @(posedge ref_clk);
                    held++;
                end
                check($sformatf("retry %0d after about 1024 cycles (took %0d)", trip, held), held >= 1015 && held <= 1030);
            end
        end
        cycles(1100);
        apb_read(ADDR_STATUS, data);
        check("third trip: cal_out_of_range, LMS held and tied", data[STATUS_CAL_OUT_OF_RANGE] && hold && tie);
        check("still locked after trips", locked && dut.state == STATE_TRACK);

        // Loss of lock by drift at 1 % off
        lock_error = 0.01;
        held = 0;
        while (locked && held < 2000) begin
            @(posedge ref_clk);
            held++;
        end
        check($sformatf("1 %% off drops lock by drift (took %0d cycles)", held), !locked && held < 400);
        lock_error = 0.0;
        apb_read(ADDR_STATUS, data);
        check("loss_of_lock sticky set", data[STATUS_LOSS_OF_LOCK]);
        check("back to search", dut.state == STATE_SEARCH);
        wait_state(STATE_TRACK, 5000);

        // FREQ write restarts
        apb_write(ADDR_FREQ, {7'd0, 5'd22, 20'd0}, error);
        cycles(2);
        check("FREQ write restarts at search", dut.state == STATE_SEARCH && !locked);
        wait_state(STATE_TRACK, 5000);
        cycles(5);
        check("integer channel: LMS held, halves tied", hold && tie);
        apb_read(ADDR_STATUS, data);
        check("integer channel reads as near integer", data[STATUS_NEAR_INTEGER]);

        // Near-integer channel, one LSB above 22
        apb_write(ADDR_FREQ, {7'd0, 5'd22, 20'd1}, error);
        cycles(3);
        check("leaving integer mode resets the integrator", lms_reset);
        wait_state(STATE_TRACK, 5000);
        cycles(2200);
        apb_read(ADDR_STATUS, data);
        check("one LSB above 22 is near integer", data[STATUS_NEAR_INTEGER]);
        check("near-integer: LMS held, halves tied", hold && tie);

        // Back to 21.9
        apb_write(ADDR_FREQ, {7'd0, 5'd21, 20'd943718}, error);
        cycles(3);
        check("FREQ write back to 21.9 restarts", dut.state != STATE_TRACK);
        wait_state(STATE_TRACK, 5000);
        cycles(2200);
        apb_read(ADDR_STATUS, data);
        check("21.9 is not near integer", !data[STATUS_NEAR_INTEGER]);
        check("21.9: LMS free", !hold && !tie);

        // Acquisition that cannot lock
        lock_error = 0.05;
        apb_write(ADDR_FREQ, {7'd0, 5'd21, 20'd943718}, error);
        wait_state(STATE_ACQUIRE, 5000);
        held = 0;
        while (dut.state == STATE_ACQUIRE && held < 2000) begin
            @(posedge ref_clk);
            held++;
        end
        apb_read(ADDR_STATUS, data);
        check($sformatf("acquire times out after 1024 cycles (took %0d)", held),
              held == 1024 && data[STATUS_SEARCH_TIMEOUT] && !locked);
        lock_error = 0.0;
        wait_state(STATE_TRACK, 5000);

        // Overrides skip search and gain
        apb_write(ADDR_OVERRIDE, {24'd0, 5'd9, 3'd6}, error);
        apb_write(ADDR_CTRL, 32'h1F, error);
        apb_write(ADDR_FREQ, {7'd0, 5'd21, 20'd943718}, error);
        cycles(3);
        check("overrides go straight to acquire", dut.state == STATE_ACQUIRE);
        check("override band and trim driven", band == 3'd6 && trim == 5'd9);
        wait_state(STATE_TRACK, 700);

        // Disable
        apb_write(ADDR_CTRL, 32'h0, error);
        cycles(3);
        check("disable returns to reset, everything off",
              dut.state == STATE_RESET && !bias_en && !ring_en && !pfd_rst_n && tie && hold);

        $display("logic_directed_tb: %0d failures", failures);
        if (failures != 0)
            $fatal(1, "logic_directed_tb failed");
        $finish;
    end

    initial begin
        #20ms;
        $fatal(1, "logic_directed_tb timed out");
    end

endmodule
