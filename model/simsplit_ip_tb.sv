// Cold start of the IP model at N.F = 21.9 with the logic bench's bus sequence.

`timescale 1ps / 1fs

module simsplit_ip_tb;

    localparam realtime REFERENCE_PERIOD = 31250ps;
    localparam int LOCK_LIMIT = 16000;
    localparam int SETTLED_CYCLES = 2048;
    localparam logic [31:0] FREQ_21_9 = (32'd21 << 20) | 32'd943718;
    localparam logic [31:0] FREQ_26 = 32'd26 << 20;

    logic        ref_in = 1'b0, rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr, clk_out, locked;
    logic        error_seen;
    int          cycle = 0;

    simsplit_ip ip (.*);

    always #(REFERENCE_PERIOD / 2) ref_in = ~ref_in;
    always @(posedge ref_in) cycle++;

    // One APB transfer, set up and enabled on falling edges like the logic bench
    task automatic transfer(input logic write, input logic [7:0] address, input logic [31:0] data,
                            output logic [31:0] result);
        @(negedge ref_in);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge ref_in);
        penable = 1'b1;
        #1ps;
        result = prdata;
        error_seen = pslverr;
        @(posedge ref_in);
        @(negedge ref_in);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic run(input int cycles);
        repeat (cycles) @(posedge ref_in);
    endtask

    // Output frequency from the edges inside a window of reference cycles
    task automatic measure_output(input int cycles, output real frequency);
        realtime first, last;
        int edges;
        first = 0;
        last = 0;
        edges = 0;
        fork
            run(cycles);
            forever @(posedge clk_out) begin
                if (edges == 0) first = $realtime;
                last = $realtime;
                edges++;
            end
        join_any
        disable fork;
        frequency = edges > 1 ? (edges - 1) * 1.0e12 / (last - first) : 0.0;
    endtask

    initial begin
        logic [31:0] word, status, measure;
        int enabled, locked_at;
        real frequency;

        run(4);
        rst_n = 1'b1;
        run(2);
        transfer(1'b1, 8'h04, FREQ_21_9, word);
        transfer(1'b1, 8'h14, 32'd1, word);
        @(negedge ref_in);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = 8'h00;
        pwdata = 32'h7;
        @(negedge ref_in);
        penable = 1'b1;
        // The logic bench counts from the edge after the one that takes the write.
        @(negedge ref_in);
        enabled = cycle + 1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;

        locked_at = -1;
        while (cycle - enabled < LOCK_LIMIT && locked_at < 0) begin
            @(negedge ref_in);
            if (locked === 1'b1) locked_at = cycle;
        end
        if (locked_at < 0) begin
            $display("lock_cycles = none");
            $finish;
        end
        $display("lock_cycles = %0d", locked_at - enabled);

        run(SETTLED_CYCLES);
        transfer(1'b0, 8'h10, 32'd0, measure);
        transfer(1'b0, 8'h0C, 32'd0, status);
        $display("measure = %0d", measure);
        $display("status = %0d", status);
        measure_output(1024, frequency);
        $display("clk_out_hz = %.3f", frequency);
        $display("reference_hz = %.3f", 1.0e12 / REFERENCE_PERIOD);

        // Refused write
        transfer(1'b1, 8'h04, FREQ_26, word);
        $display("refused_pslverr = %0d", error_seen);
        transfer(1'b0, 8'h0C, 32'd0, status);
        $display("refused_status = %0d", status);
        transfer(1'b0, 8'h04, 32'd0, word);
        $display("refused_freq = %0d", word);
        measure_output(1024, frequency);
        $display("refused_clk_out_hz = %.3f", frequency);
        $display("pready = %0d", pready);
        $finish;
    end

endmodule
