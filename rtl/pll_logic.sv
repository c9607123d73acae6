// Loop logic of the PLL with its sequencer and APB3 register block.
module pll_logic #(
    parameter int          MOD_AHEAD       = 1,
    parameter logic [31:0] RESET_CONTROL   = 32'h0000_0000,
    parameter logic [31:0] RESET_CHANNEL   = 32'h000D_F000,   // 13.9375
    parameter logic [31:0] RESET_RECIP     = 32'h0000_92F1,   // round(2^19 / 13.9375)
    parameter logic [31:0] RESET_GAIN      = 32'h02CA_0000,   // 714
    parameter logic [31:0] RESET_MANUAL    = 32'h0000_2420,   // band 32, preset, gear 2
    parameter logic [16:0] RESET_REMAINDER = 17'h10000,       // r = 0
    parameter logic [11:0] RESET_DROPPED   = 12'd0
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // loop
    input  logic        sign,           // comparator, 1 when the DTC edge was late
    input  logic        hit,            // DTC edge inside the window
    input  logic        div_clk,
    input  logic        edge_lo,
    input  logic        edge_hi,
    output logic [5:0]  band,
    output logic [2:0]  modulus,
    output logic [6:0]  code,
    output logic        sampler_en,
    output logic        helper_en,
    output logic        filter_preset,
    output logic        bias_en,
    output logic        ldo_en,
    output logic        locked
);

    localparam int GAIN_WIDTH  = 27;
    localparam int COUNT_WIDTH = 11;

    // sequencer steps, as STATUS.STATE reads them
    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;
    localparam logic [2:0] MANUAL  = 3'd6;

    logic                   enable, manual, band_fixed, gain_hold, relock, gain_load;
    logic [3:0]             register_int_n;
    logic [15:0]            register_frac;
    logic [15:0]            register_recip;
    logic [GAIN_WIDTH-1:0]  gain_init;
    logic [5:0]             manual_band;
    logic                   manual_sampler, manual_helper, manual_preset;
    logic [1:0]             manual_gear;
    logic [2:0]             clear;

    logic [2:0]             state;
    logic [1:0]             gear;
    logic                   integer_only;
    logic                   lost, timed_out;
    logic [GAIN_WIDTH-1:0]  gain;
    logic                   gain_range;
    logic                   wrap, clipped;
    logic [15:0]            applied_residue;
    logic                   applied_valid;
    logic                   count_start, count_busy, count_done;
    logic [COUNT_WIDTH-1:0] count;

    // REGISTER BLOCK
    logic vctrl_low, vctrl_high;
    logic lol, vctrl_edge, timeout;

    pll_registers #(
        .GAIN_WIDTH   (GAIN_WIDTH),
        .COUNT_WIDTH  (COUNT_WIDTH),
        .RESET_CONTROL(RESET_CONTROL),
        .RESET_CHANNEL(RESET_CHANNEL),
        .RESET_RECIP  (RESET_RECIP),
        .RESET_GAIN   (RESET_GAIN),
        .RESET_MANUAL (RESET_MANUAL)
    ) registers (
        .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .manual, .band_fixed, .gain_hold, .relock, .gain_load,
        .int_n         (register_int_n),
        .frac          (register_frac),
        .recip         (register_recip),
        .gain_init,
        .manual_band, .manual_sampler, .manual_helper, .manual_preset, .manual_gear,
        .state, .locked, .gain_range, .vctrl_low, .vctrl_high, .gear, .lol, .vctrl_edge, .timeout,
        .clear,
        .band, .gain, .count
    );

    assign bias_en = enable;
    assign ldo_en  = enable;

    // ACTIVE CHANNEL
    // The channel reaches the modulator only while the loop is open, so a write never
    // disturbs a running loop and the multiplier inputs change on the falling edge.
    logic [3:0]  int_n;
    logic [15:0] frac;
    logic [15:0] recip;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            {int_n, frac} <= RESET_CHANNEL[19:0];
            recip         <= RESET_RECIP[15:0];
        end else if (state == IDLE || state == BIAS || state == BAND || state == MANUAL) begin
            {int_n, frac} <= {register_int_n, register_frac};
            recip         <= register_recip;
        end
    end

    // EDGE FLAGS AND STICKY STATUS
    logic [1:0] low_sync, high_sync;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            low_sync   <= '0;
            high_sync  <= '0;
            lol        <= 1'b0;
            vctrl_edge <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            low_sync   <= {low_sync[0], edge_lo};
            high_sync  <= {high_sync[0], edge_hi};
            lol        <= lost || (lol && !clear[0]);
            vctrl_edge <= (locked && (vctrl_low || vctrl_high)) || (vctrl_edge && !clear[1]);
            timeout    <= timed_out || (timeout && !clear[2]);
        end
    end

    assign vctrl_low  = low_sync[1];
    assign vctrl_high = high_sync[1];

    // SEQUENCER
    pll_sequencer #(
        .GAIN_WIDTH (GAIN_WIDTH),
        .COUNT_WIDTH(COUNT_WIDTH),
        .BAND_RESET (RESET_MANUAL[5:0])
    ) sequencer (
        .ref_clk, .rst_n,
        .enable, .manual, .band_fixed, .gain_hold, .relock,
        .manual_band, .manual_sampler, .manual_helper, .manual_preset, .manual_gear,
        .int_n, .frac, .hit, .wrap, .gain,
        .count_busy, .count_done, .count, .count_start,
        .state, .band, .sampler_en, .helper_en, .filter_preset, .integer_only, .gear, .locked,
        .lost, .timed_out
    );

    // DIVIDER COUNT
    band_counter #(
        .WIDTH(COUNT_WIDTH)
    ) counter (
        .ref_clk, .rst_n, .div_clk,
        .start(count_start),
        .busy (count_busy),
        .done (count_done),
        .count
    );

    // RESIDUE AND CODE
    // The residue waits in its reset state while the logic is disabled, so every start
    // begins from the same state and an integer channel keeps r = 0. The edge that leaves
    // IDLE for MANUAL already launches a modulus of the manual step, which takes carries,
    // so a start away from r = 0 gets its first carry.
    logic modulus_fixed;

    assign modulus_fixed = integer_only && !(state == IDLE && enable && manual);

    residue_modulator #(
        .MOD_AHEAD      (MOD_AHEAD),
        .GAIN_WIDTH     (GAIN_WIDTH),
        .FRAC_RESET     (RESET_CHANNEL[15:0]),
        .REMAINDER_RESET(RESET_REMAINDER),
        .DROPPED_RESET  (RESET_DROPPED)
    ) modulator (
        .ref_clk, .rst_n, .int_n, .frac, .recip, .gain,
        .integer_only (modulus_fixed),
        .restart      (state == IDLE && !enable),
        .modulus, .wrap, .code, .clipped, .applied_residue, .applied_valid
    );

    // GAIN TRIM
    // Signs count only with the sampler on. Outside the window the comparator reads the
    // side of the error only for the first edge of a run of misses, so the trim takes the
    // window hit as well and carries that first sign through the run. In IDLE, K follows
    // GAIN_INIT.
    gain_lms #(
        .GAIN_WIDTH(GAIN_WIDTH),
        .GAIN_RESET(RESET_GAIN[GAIN_WIDTH-1:0])
    ) trim (
        .ref_clk, .rst_n, .int_n, .frac, .gain_init,
        .load         (gain_load || state == IDLE),
        .gear,
        .residue      (applied_residue),
        .residue_valid(applied_valid),
        .sampler_on   (sampler_en),
        .hit,
        .sign,
        .gain,
        .gain_range
    );

`ifndef SYNTHESIS
    // ASSERTIONS
    // Checked on the falling edge against the values of the cycle that it ends.
    int         assertion_failures = 0;
    logic [2:0] state_before;
    logic [5:0] band_before;
    logic       checked;

    task automatic complain(input string what);
        assertion_failures++;
        $error("pll_logic: %s (state %0d, band %0d, modulus %0d, code %0d)", what, state, band,
               modulus, code);
    endtask

    always @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            checked <= 1'b0;
        end else begin
            if (enable)
                assert (modulus >= 3'd1) else complain("modulus below 9");
            assert (!clipped || gain_range) else complain("DTC code clipped without GAIN_RANGE");
            assert ((^{band, modulus, code, sampler_en, helper_en, filter_preset, locked}) !== 1'bx)
                else complain("unknown output");
            assert (locked == (state == LOCKED)) else complain("LOCKED outside the LOCKED step");
            assert (!lost || !locked) else complain("LOL with LOCKED still set");
            assert (!(sampler_en && filter_preset) || state == MANUAL)
                else complain("sampler on with the filter preset");
            if (checked) begin
                assert (band == band_before || state == BAND || state == MANUAL || state_before == BAND)
                    else complain("band moved outside BAND");
                assert (state != LOCKED || state_before == LOCKED || state_before == TRACK)
                    else complain("LOCKED entered from a step other than TRACK");
            end
            state_before <= state;
            band_before  <= band;
            checked      <= 1'b1;
        end
    end
`endif

endmodule
