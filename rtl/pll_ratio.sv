// Divider ratio handshake

`timescale 1ps / 1ps

// The pair is held on the reference side while its request toggle crosses,
// and both fields load on one falling edge of div, away from the swallow
// counter's terminal count just ahead of the rising edge.
module pll_ratio #(
    parameter logic [4:0] ResetRatio = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       div,
    input  logic       div_rst_n,
    input  logic [4:0] n,
    output logic [2:0] m,
    output logic [1:0] a,
    output logic       idle
);

    logic [4:0] held;
    logic       request;
    logic       request_sync;
    logic       acknowledge;
    logic       acknowledge_sync;
    logic       in_flight;

    // Hold the pair and toggle the request
    assign in_flight = request != acknowledge_sync;
    assign idle      = !in_flight && held == n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held    <= ResetRatio;
            request <= 1'b0;
        end else if (!in_flight && held != n) begin
            held    <= n;
            request <= ~request;
        end

    // Load both fields on one falling edge of div
    pll_sync #(.FallingEdge(1'b1)) request_synchroniser (
        .clk(div), .rst_n(div_rst_n), .d(request), .q(request_sync)
    );

    always_ff @(negedge div or negedge div_rst_n)
        if (!div_rst_n) begin
            {m, a}      <= ResetRatio;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            {m, a}      <= held;
            acknowledge <= request_sync;
        end

    // Return the acknowledge
    pll_sync acknowledge_synchroniser (
        .clk, .rst_n, .d(acknowledge), .q(acknowledge_sync)
    );

endmodule
