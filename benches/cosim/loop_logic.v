// Scalar-port wrapper of the loop logic for ngspice's d_cosim on Icarus.
`timescale 1ps/1ps

module loop_logic #(
    parameter int INT_N     = 13,
    parameter int FRAC      = 61440,      // Q0.16, 13.9375
    parameter int RECIP     = 37617,      // round(2^19 / N.F)
    parameter int GAIN_INIT = 46792704,   // K in Q11.16, 714
    parameter int BAND      = 32,
    parameter int MOD_AHEAD = 1,
    parameter int LOOP_ON   = 1           // 0 leaves the sampler and helper off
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

    logic       rst_n = 1'b1;
    logic       supply_on = 1'b0;
    logic [5:0] band;
    logic [2:0] modulus;
    logic [6:0] code;

    // RESET
    // Reset is asserted in the #0 slot, after every register process waits on its edge,
    // and released once the reference is high but no sooner than 1 ps later, so the first
    // falling edge launches the first code and modulus. A release in the same slot would
    // clock the registers instead of clearing them. The supply enables are driven from
    // here because d_cosim starts every output at 0 and only forwards changes.
    initial begin
        #0 rst_n  = 1'b0;
        supply_on = 1'b1;
        #1 wait (ref_clk === 1'b1);
        rst_n = 1'b1;
    end

    // CORE
    pll_logic #(
        .MOD_AHEAD(MOD_AHEAD)
    ) core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .int_n        (4'(INT_N)),
        .frac         (16'(FRAC)),
        .recip        (16'(RECIP)),
        .gain_init    (27'(GAIN_INIT)),
        .band_init    (6'(BAND)),
        .enable       (1'(LOOP_ON)),
        .sign         (sign),
        .band         (band),
        .modulus      (modulus),
        .code         (code),
        .sampler_en   (sampler_en),
        .helper_en    (helper_en),
        .filter_preset(preset),
        .gain         (),
        .gain_range   ()
    );

    // SCALAR OUTPUTS
    assign {b5, b4, b3, b2, b1, b0}         = band;
    assign {m2, m1, m0}                     = modulus;
    assign {c6, c5, c4, c3, c2, c1, c0}     = code;
    assign bias_en                          = supply_on;
    assign ldo_en                           = supply_on;

endmodule
