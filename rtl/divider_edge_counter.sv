// Counts div_clk rising edges and presents the running count on ref_clk. The
// count is kept in Gray code in the div_clk domain, so at most one bit is in
// flight when ref_clk samples it, and it is decoded after a two-flop
// synchronizer. Windowed counts are differences of this running count, so the
// synchronizer's latency cancels.

`timescale 1ps / 1ps

module divider_edge_counter #(
    parameter int WIDTH = 12
) (
    input  logic             div_clk,
    input  logic             div_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary, gray, gray_synchronized;

    // Divider side
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // Reference side
    synchronizer #(.WIDTH(WIDTH)) gray_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(gray), .q(gray_synchronized)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            count <= '0;
        else
            for (int i = 0; i < WIDTH; i++)
                count[i] <= ^(gray_synchronized >> i);
    end

endmodule
