// Loop logic that runs the residue modulator and the gain trim, without a sequencer.
module pll_logic #(
    parameter int MOD_AHEAD  = 1,
    parameter int MU_SHIFT   = 6,
    parameter int GAIN_WIDTH = 27
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic [3:0]            int_n,
    input  logic [15:0]           frac,           // Q0.16
    input  logic [15:0]           recip,          // 2^19 / N.F
    input  logic [GAIN_WIDTH-1:0] gain_init,      // Q11.16
    input  logic [5:0]            band_init,
    input  logic                  enable,
    input  logic                  sign,           // comparator, 1 when the DTC edge was late
    output logic [5:0]            band,
    output logic [2:0]            modulus,
    output logic [6:0]            code,
    output logic                  sampler_en,
    output logic                  helper_en,
    output logic                  filter_preset,
    output logic [GAIN_WIDTH-1:0] gain,           // Q11.16
    output logic                  gain_range
);

    logic        started;
    logic [5:0]  band_q;
    logic [15:0] applied_residue;
    logic        applied_valid;

    // BAND AND ENABLES
    // The band shows band_init from reset, because the ring must start on its preset band.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            started       <= 1'b0;
            band_q        <= '0;
            sampler_en    <= 1'b0;
            helper_en     <= 1'b0;
            filter_preset <= 1'b1;
        end else begin
            started       <= 1'b1;
            band_q        <= band_init;
            sampler_en    <= enable;
            helper_en     <= enable;
            filter_preset <= !enable;
        end
    end

    assign band = started ? band_q : band_init;

    // RESIDUE AND CODE
    residue_modulator #(
        .MOD_AHEAD (MOD_AHEAD),
        .GAIN_WIDTH(GAIN_WIDTH)
    ) modulator (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .int_n          (int_n),
        .frac           (frac),
        .recip          (recip),
        .gain           (gain),
        .modulus        (modulus),
        .code           (code),
        .applied_residue(applied_residue),
        .applied_valid  (applied_valid)
    );

    // GAIN TRIM
    // A sign counts only when the sampler was on for that sample.
    gain_lms #(
        .MU_SHIFT  (MU_SHIFT),
        .GAIN_WIDTH(GAIN_WIDTH)
    ) trim (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .int_n       (int_n),
        .frac        (frac),
        .gain_init   (gain_init),
        .residue     (applied_residue),
        .sample_valid(applied_valid && sampler_en),
        .sign        (sign),
        .gain        (gain),
        .gain_range  (gain_range)
    );

endmodule
