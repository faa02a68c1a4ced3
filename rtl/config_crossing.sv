// Carries a quasi-static configuration word from ref_clk to div_clk. The
// reference side holds the word it sent and toggles a request; the divider side
// sees the toggle through two flops, takes the word and toggles its
// acknowledge back through two more. A new word is sent only when the previous
// one has been acknowledged, so the word is never sampled while it changes.

`timescale 1ps / 1ps

module config_crossing #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             div_clk,
    input  logic             div_rst_n,
    input  logic [WIDTH-1:0] wanted,
    output logic             settled,
    output logic [WIDTH-1:0] delivered,
    output logic             captured
);

    logic [WIDTH-1:0] sent;
    logic request, request_synchronized, request_seen;
    logic acknowledge_synchronized;

    // Reference side
    assign settled = (acknowledge_synchronized == request) && (sent == wanted);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            sent    <= RESET_VALUE;
            request <= 1'b0;
        end else if (acknowledge_synchronized == request && sent != wanted) begin
            sent    <= wanted;
            request <= !request;
        end
    end

    synchronizer acknowledge_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(request_seen), .q(acknowledge_synchronized)
    );

    // Divider side
    synchronizer request_sync (
        .clk(div_clk), .rst_n(div_rst_n), .d(request), .q(request_synchronized)
    );

    assign captured = (request_synchronized != request_seen);

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            delivered    <= RESET_VALUE;
            request_seen <= 1'b0;
        end else if (captured) begin
            delivered    <= sent;
            request_seen <= request_synchronized;
        end
    end

endmodule
