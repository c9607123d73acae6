// Loop logic for the transistor run, reporting its reference edges as they pass.
`timescale 1ps/1ps

module loop_progress #(
    parameter int INT_N     = 13,
    parameter int FRAC      = 61440,
    parameter int RECIP     = 37617,
    parameter int GAIN_INIT = 46792704,
    parameter int BAND      = 32,
    parameter int LOOP_ON   = 1,
    parameter int REMAINDER = 65536,
    parameter int DROPPED   = 0
) (
    input  wire ref_clk,
    input  wire sign,
    input  wire div_clk,
    input  wire hit,
    input  wire edge_lo,
    input  wire edge_hi,
    output wire b0,
    output wire b1,
    output wire b2,
    output wire b3,
    output wire b4,
    output wire b5,
    output wire m0,
    output wire m1,
    output wire m2,
    output wire c0,
    output wire c1,
    output wire c2,
    output wire c3,
    output wire c4,
    output wire c5,
    output wire c6,
    output wire sampler_en,
    output wire helper_en,
    output wire preset,
    output wire bias_en,
    output wire ldo_en
);

    integer edges = 0;

    loop_logic #(
        .INT_N    (INT_N),
        .FRAC     (FRAC),
        .RECIP    (RECIP),
        .GAIN_INIT(GAIN_INIT),
        .BAND     (BAND),
        .LOOP_ON  (LOOP_ON),
        .REMAINDER(REMAINDER),
        .DROPPED  (DROPPED)
    ) logic_core (.*);

    // PROGRESS
    // The line is flushed at once, because the simulator's output reaches the bench through a pipe.
    always @(posedge ref_clk) begin
        edges = edges + 1;
        $display("reference edge %0d", edges);
        $fflush;
    end

endmodule
