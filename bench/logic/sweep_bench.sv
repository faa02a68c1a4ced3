// Band search over the channels, then the monitor-phase sweep, on the reduced loop.

`timescale 1ps / 1fs

module sweep_bench;

    localparam int WINDOW = 1024;
    localparam real T_REF_PS = 31250.0;
    localparam int LOCK_LIMIT = 12000;
    localparam int HELD_CYCLES = 2 * WINDOW + 64;
    localparam logic [31:0] FREQ_21_9 = (32'd21 << 20) | 32'd943718;
    localparam logic [31:0] CTRL_RUN = 32'h7;
    localparam logic [31:0] CTRL_ENABLE = 32'h1;
    localparam int SEARCH_LIMIT = 2048;
    localparam int STATE_GAIN = 3;

    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] channel_khz = 32'd700800;
    logic        slow_table = 1'b0;
    logic [31:0] prdata, cycle, lock_cycle, lock_falls;
    logic        locked;

    sweep_harness loop (.*);

    task automatic transfer(input logic [7:0] address, input logic write, input logic [31:0] data,
                            output logic [31:0] read_data);
        @(negedge loop.ref_clk);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge loop.ref_clk);
        penable = 1'b1;
        #1000;
        read_data = prdata;
        @(negedge loop.ref_clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    int waited;
    logic [31:0] ignored, status, measure, freq_word;

    task automatic restart_from_reset;
        rst_n = 1'b0;
        #(3 * T_REF_PS);
        @(posedge loop.ref_clk);
        rst_n = 1'b1;
    endtask

    // Band search on both tables
    // Each channel from 600 to 800 MHz in 2 MHz steps runs bias and search with
    // the loop open and reports the band that search hands to gain.
    task automatic search_sweep;
        for (int slow = 0; slow < 2; slow++) begin
            for (int mhz = 600; mhz <= 800; mhz += 2) begin
                slow_table = slow[0];
                channel_khz = 32'(mhz * 1000);
                // The fraction's shift needs 64 bits, or it wraps above a 4 MHz remainder.
                freq_word = ((channel_khz / 32000) << 20) | 32'((64'(channel_khz % 32000) << 20) / 32000);
                restart_from_reset();
                transfer(8'h04, 1'b1, freq_word, ignored);
                transfer(8'h14, 1'b1, 32'd1, ignored);
                transfer(8'h04, 1'b0, '0, freq_word);
                transfer(8'h00, 1'b1, CTRL_ENABLE, ignored);
                waited = 0;
                status = '0;
                while (status[2:0] != 3'(STATE_GAIN) && waited < SEARCH_LIMIT) begin
                    transfer(8'h0C, 1'b0, '0, status);
                    waited += 3;
                end
                if (status[2:0] != 3'(STATE_GAIN)) begin
                    $display("search table %0d channel_mhz %0d freq 0x%08h no_band status 0x%08h",
                             slow, mhz, freq_word, status);
                    continue;
                end
                transfer(8'h10, 1'b0, '0, measure);
                $display("search table %0d channel_mhz %0d freq 0x%08h band %0d", slow, mhz, freq_word, measure[2:0]);
            end
        end
        slow_table = 1'b0;
        channel_khz = 32'd700800;
        $display("search_channels %0d", 2 * 101);
    endtask

    // Each phase starts the sequence one reference cycle later after reset,
    // which moves lock by one cycle against any window counted from reset.
    initial begin
        search_sweep();
        for (int phase = 0; phase < WINDOW; phase++) begin
            restart_from_reset();
            repeat (phase) @(posedge loop.ref_clk);
            transfer(8'h04, 1'b1, FREQ_21_9, ignored);
            transfer(8'h14, 1'b1, 32'd1, ignored);
            transfer(8'h00, 1'b1, CTRL_RUN, ignored);
            waited = 0;
            while (locked !== 1'b1 && waited < LOCK_LIMIT) begin
                @(posedge loop.ref_clk);
                waited++;
            end
            if (locked !== 1'b1) begin
                transfer(8'h0C, 1'b0, '0, status);
                $display("phase %0d no_lock status 0x%08h", phase, status);
                continue;
            end
            repeat (HELD_CYCLES) @(posedge loop.ref_clk);
            transfer(8'h0C, 1'b0, '0, status);
            $display("phase %0d lock_cycle %0d drops %0d status 0x%08h", phase, lock_cycle, lock_falls, status);
        end
        $display("sweep_phases %0d", WINDOW);
        $finish;
    end

endmodule
