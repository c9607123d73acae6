// Scalar-port wrapper of the loop logic for ngspice's d_cosim on Icarus.
`timescale 1ps/1ps

module loop_logic #(
    parameter int INT_N     = 13,
    parameter int FRAC      = 61440,      // Q0.16, 13.9375
    parameter int RECIP     = 37617,      // round(2^19 / N.F)
    parameter int GAIN_INIT = 46792704,   // K in Q11.16, 714
    parameter int BAND      = 32,
    parameter int MOD_AHEAD = 1,
    parameter int LOOP_ON   = 1,          // 0 leaves the sampler and helper off
    parameter int REMAINDER = 65536,      // 1 - r of the first code, Q1.16
    parameter int DROPPED   = 0           // error feedback of the first code, 2^-12 codes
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

    // REGISTER RESET VALUES
    // The logic starts in the MANUAL step with ENABLE set, so the supplies are on from
    // reset and the first falling edge launches the first code and modulus on the channel,
    // band and K given here. No APB access is made.
    localparam logic [31:0] CONTROL = 32'h0000_0003;
    localparam logic [31:0] CHANNEL = {12'd0, 4'(INT_N), 16'(FRAC)};
    localparam logic [31:0] MANUAL  = {18'd0, 2'd2, 1'b0, 1'(LOOP_ON == 0), 1'(LOOP_ON), 1'(LOOP_ON),
                                       2'd0, 6'(BAND)};

    logic       rst_n = 1'b1;
    logic [5:0] band;
    logic [2:0] modulus;
    logic [6:0] code;

    // RESET
    // Reset is asserted in the #0 slot, after every register process waits on its edge,
    // and released once the reference is high but no sooner than 1 ps later, so the first
    // falling edge launches the first code and modulus. A release in the same slot would
    // clock the registers instead of clearing them.
    initial begin
        #0 rst_n = 1'b0;
        #1 wait (ref_clk === 1'b1);
        rst_n = 1'b1;
    end

    // LOGIC
    // The bus and the lock output are left open, because co-simulation makes no access.
    // verilator lint_off PINCONNECTEMPTY
    pll_logic #(
        .MOD_AHEAD      (MOD_AHEAD),
        .RESET_CONTROL  (CONTROL),
        .RESET_CHANNEL  (CHANNEL),
        .RESET_RECIP    (32'(RECIP)),
        .RESET_GAIN     (32'(GAIN_INIT)),
        .RESET_MANUAL   (MANUAL),
        .RESET_REMAINDER(17'(REMAINDER)),
        .RESET_DROPPED  (12'(DROPPED))
    ) logic_core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .psel         (1'b0),
        .penable      (1'b0),
        .pwrite       (1'b0),
        .paddr        (8'd0),
        .pwdata       (32'd0),
        .prdata       (),
        .pready       (),
        .pslverr      (),
        .sign         (sign),
        .hit          (hit),
        .div_clk      (div_clk),
        .edge_lo      (edge_lo),
        .edge_hi      (edge_hi),
        .band         (band),
        .modulus      (modulus),
        .code         (code),
        .sampler_en   (sampler_en),
        .helper_en    (helper_en),
        .filter_preset(preset),
        .bias_en      (bias_en),
        .ldo_en       (ldo_en),
        .locked       ()
    );
    // verilator lint_on PINCONNECTEMPTY

    // SCALAR OUTPUTS
    assign {b5, b4, b3, b2, b1, b0}     = band;
    assign {m2, m1, m0}                 = modulus;
    assign {c6, c5, c4, c3, c2, c1, c0} = code;

endmodule
