// Counts divider edges over 1024 reference cycles and flags a count more than
// 12 from 1024. The window restarts whenever the sequencer asks (every state
// change and the moment of lock), and a restart drops the window in progress
// unjudged, so a flag always comes from a window that began at or after the
// last restart.

`timescale 1ps / 1ps

module frequency_monitor (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [11:0] divider_count,
    output logic        flag,
    output logic [10:0] last_count
);

    localparam logic [11:0] EXPECTED = 12'd1024;
    localparam logic [11:0] TOLERANCE = 12'd12;

    logic [9:0]  cycle;
    logic [11:0] window_start, count;

    assign count = divider_count - window_start;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            window_start <= '0;
            flag         <= 1'b0;
            last_count   <= '0;
        end else if (restart) begin
            cycle        <= '0;
            window_start <= divider_count;
            flag         <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            flag  <= 1'b0;
            if (cycle == '1) begin
                window_start <= divider_count;
                flag         <= (count > EXPECTED + TOLERANCE) || (count < EXPECTED - TOLERANCE);
                last_count   <= (count > 12'd2047) ? 11'd2047 : 11'(count);
            end
        end
    end

endmodule
