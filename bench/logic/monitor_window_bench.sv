// Frequency monitor at the edges of its tolerance, fed through the Gray edge counter.

`timescale 1ps / 1fs

module monitor_window_bench;

    localparam real T_REF_PS = 31250.0;
    localparam real DIV_HIGH_PS = 8000.0;
    localparam int WINDOW = 1024;
    localparam int WINDOWS = 3;
    localparam int SETTLE_CYCLES = 8;
    localparam int CASES = 4;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b0;
    logic restart = 1'b0;
    logic flag;
    logic [10:0] last_count;
    logic [11:0] divider_count;

    divider_edge_counter #(.WIDTH(12)) edge_counter (
        .div_clk, .div_rst_n(rst_n), .ref_clk, .ref_rst_n(rst_n), .count(divider_count)
    );

    frequency_monitor monitor (
        .ref_clk, .rst_n, .restart, .divider_count, .flag, .last_count
    );

    always #(T_REF_PS / 2) ref_clk = ~ref_clk;

    // Divider edges
    // Each edge is placed from the first by its number, so rounding never
    // accumulates, and the train starts off the reference grid so that no edge
    // lands on a sampling edge of the synchronizer.
    real period_ps = T_REF_PS;
    real next_edge_ps = 7777.0;

    initial forever begin
        #(next_edge_ps - $realtime);
        div_clk = 1'b1;
        #(DIV_HIGH_PS) div_clk = 1'b0;
        next_edge_ps = next_edge_ps + period_ps;
    end

    // Counts either side of each limit, 1024 +- 12
    function automatic int boundary_count(input int k);
        case (k)
            0: return 1011;
            1: return 1012;
            2: return 1036;
            default: return 1037;
        endcase
    endfunction

    // Windows
    // Every window counts its flag pulses as well as reading the flag at its
    // last cycle, so a flag that comes a cycle early or late shows as a miss.
    int count, pulses;

    initial begin
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        for (int k = 0; k < CASES; k++) begin
            count = boundary_count(k);
            period_ps = WINDOW * T_REF_PS / count;
            repeat (SETTLE_CYCLES) @(negedge ref_clk);
            restart = 1'b1;
            @(negedge ref_clk);
            restart = 1'b0;
            for (int window = 0; window < WINDOWS; window++) begin
                pulses = 0;
                repeat (WINDOW) begin
                    @(negedge ref_clk);
                    if (flag === 1'b1)
                        pulses++;
                end
                $display("monitor count %0d window %0d last_count %0d flag %0b pulses %0d",
                         count, window, last_count, flag, pulses);
            end
        end
        $display("monitor_windows %0d", WINDOWS * CASES);
        $finish;
    end

endmodule
