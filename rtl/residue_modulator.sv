// First-order residue accumulator that sets the divider modulus and the DTC code.
module residue_modulator #(
    parameter int          MOD_AHEAD       = 1,
    parameter int          GAIN_WIDTH      = 27,
    parameter logic [15:0] FRAC_RESET      = 16'd61440,   // F held by the channel register in reset
    parameter logic [16:0] REMAINDER_RESET = 17'h10000,   // 1 - r of the first code, Q1.16
    parameter logic [11:0] DROPPED_RESET   = 12'd0        // error feedback of the first code
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic [3:0]            int_n,
    input  logic [15:0]           frac,             // Q0.16
    input  logic [15:0]           recip,            // 2^19 / N.F
    // verilator lint_off UNUSEDSIGNAL
    input  logic [GAIN_WIDTH-1:0] gain,             // K, Q11.16, used as Q11.6
    // verilator lint_on UNUSEDSIGNAL
    input  logic                  integer_only,     // modulus held at N
    input  logic                  restart,          // back to the reset state
    output logic [2:0]            modulus,          // divide by 8 + modulus
    output logic                  wrap,             // the accumulator carries this cycle
    output logic [6:0]            code,
    output logic                  clipped,          // the code saturated at 127
    output logic [15:0]           applied_residue,  // residue of the code on the DTC now
    output logic                  applied_valid
);

    localparam int CODE_FRACTION = 12;

    logic                     started;
    logic [16:0]              remainder;            // 1 - r of the next code launched, Q1.16
    logic [16:0]              lead;                 // the remainder one step on
    logic [15:0]              scaled_q;             // remainder x recip, 2^-19 a bit
    logic [2:0]               modulus_q;
    logic [CODE_FRACTION-1:0] dropped;

    // RESIDUE AND MODULUS LOOK-AHEAD
    // The state is the remainder 1 - r rather than r, so it reaches the multiplier with
    // no subtraction. It holds 1 - r(k+1) before the falling edge after sample k, so the
    // carry of its next step (r(k+1) + F >= 1) sets the cycle that ends at window k + 2.
    // Each further MOD_AHEAD step takes F once more and keeps the carry of the last one.
    // A remainder that reaches 0 means r = 1, so it wraps to 1 (r = 0).
    function automatic logic [17:0] advance(input logic [16:0] from, input logic [15:0] fraction);
        logic [17:0] difference;
        difference = {1'b0, from} - {2'b0, fraction};
        advance    = {difference[17] || difference[16:0] == 17'd0, difference[15:0] == 16'd0,
                      difference[15:0]};
    endfunction

    logic [17:0] ahead [MOD_AHEAD];                 // carry and remainder, a step each
    logic [16:0] lead_next;
    logic [16:0] lead_restart;
    logic        modulus_carry;

    assign ahead[0] = advance(remainder, frac);

    for (genvar step = 1; step < MOD_AHEAD; step++) begin : further
        assign ahead[step] = advance(ahead[step-1][16:0], frac);
    end

    assign wrap          = ahead[0][17];
    assign modulus_carry = ahead[MOD_AHEAD-1][17] && !integer_only;

    // The remainder of the next step is also kept in its own register, run one step
    // ahead, so that the multiplier starts from a flop and not from the subtraction.
    // Both hold the same sequence, and after a change of F the lead differs from the
    // step that it stands for during one cycle only, which is allowed because F changes
    // only with the loop open.
    localparam logic [17:0] LEAD_RESET = advance(REMAINDER_RESET, FRAC_RESET);

    assign lead_next    = 17'(advance(lead, frac));
    assign lead_restart = 17'(advance(REMAINDER_RESET, frac));

    // SCALED RECIPROCAL
    // (1 - r) / N.F is registered a cycle ahead of the multiply by K to split the two
    // products. Before the first edge the product is taken from the start remainder,
    // which is recip itself for the default r = 0.
    logic [15:0] scaled_next;
    logic [15:0] scaled_start;
    logic [15:0] scaled;

    assign scaled_next  = 16'(({16'b0, lead} * {17'b0, recip}) >> 16);
    assign scaled_start = 16'(({16'b0, REMAINDER_RESET} * {17'b0, recip}) >> 16);
    assign scaled       = started ? scaled_q : scaled_start;

    // CODE WITH ERROR FEEDBACK
    // K enters as Q11.6, which moves a code by 0.002 at most. The dropped fraction is an
    // addend of the multiplier, so it joins the partial products instead of adding a
    // carry chain after them.
    logic [20:0] code_sum;                          // Q9.12
    logic [6:0]  code_next;

    assign code_sum  = 21'(({18'b0, scaled} * {17'b0, gain[GAIN_WIDTH-1:10]}
                           + {9'b0, dropped, 13'b0}) >> 13);
    assign code_next    = (code_sum[20:CODE_FRACTION] > 9'd127) ? 7'd127
                                                                : code_sum[CODE_FRACTION+6:CODE_FRACTION];

    // REGISTERS
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            started         <= 1'b0;
            remainder       <= REMAINDER_RESET;
            lead            <= LEAD_RESET[16:0];
            scaled_q        <= '0;
            modulus_q       <= '0;
            code            <= '0;
            clipped         <= 1'b0;
            dropped         <= DROPPED_RESET;
            applied_residue <= '0;
        end else if (restart) begin
            started         <= 1'b1;
            remainder       <= REMAINDER_RESET;
            lead            <= lead_restart;
            scaled_q        <= scaled_start;
            modulus_q       <= 3'(int_n - 4'd8);
            code            <= '0;
            clipped         <= 1'b0;
            dropped         <= DROPPED_RESET;
            applied_residue <= '0;
        end else begin
            started         <= 1'b1;
            remainder       <= lead;
            lead            <= lead_next;
            scaled_q        <= scaled_next;
            modulus_q       <= 3'(int_n - 4'd8) + {2'b0, modulus_carry};
            code            <= code_next;
            clipped         <= code_sum[20:CODE_FRACTION] > 9'd127;
            dropped         <= code_sum[CODE_FRACTION-1:0];
            applied_residue <= 16'(17'h10000 - remainder);
        end
    end

    // The divider runs on N until the first falling edge launches its own modulus.
    assign modulus       = started ? modulus_q : 3'(int_n - 4'd8);
    assign applied_valid = started;

endmodule
