// Self-checking testbench of the loop logic around a behavioural DTC and loop.
`timescale 1ns/1ps

module tb_pll_logic;

    localparam longint GAIN_ONE  = 64'd1 << 16;             // one DTC step in the gain word
    localparam longint GAIN_MIN  = 256 * GAIN_ONE;
    localparam longint GAIN_MAX  = (64'd1 << 27) - 1;
    localparam longint NEAR_RAIL = GAIN_ONE;
    localparam int     HISTORY   = 64;

    // STIMULUS AND DEVICES
    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic [3:0]  int_n   = 4'd13;
    logic [15:0] frac    = 16'd61440;
    logic [15:0] recip   = 16'd37617;
    logic [26:0] gain_init = 27'(714 * GAIN_ONE);
    logic        sign    = 1'b0;
    logic        window_hit = 1'b1;

    logic        load = 1'b0;
    logic        restart = 1'b0;
    logic [1:0]  gear = 2'd2;
    logic [2:0]  modulus, modulus_ahead;
    logic [6:0]  code, code_ahead;
    logic        clipped, gain_range;
    logic [26:0] gain, gain_ahead;
    logic [15:0] applied_residue, applied_residue_ahead;
    logic        applied_valid, applied_valid_ahead;

    always #10 ref_clk = !ref_clk;

    residue_modulator #(.MOD_AHEAD(1)) modulator (
        .ref_clk, .rst_n, .int_n, .frac, .recip, .gain, .integer_only(1'b0), .restart, .modulus, .wrap(),
        .code, .clipped, .applied_residue, .applied_valid
    );

    gain_lms trim (
        .ref_clk, .rst_n, .int_n, .frac, .gain_init, .load, .gear, .residue(applied_residue),
        .residue_valid(applied_valid), .sampler_on(1'b1), .hit(window_hit), .sign, .gain, .gain_range
    );

    residue_modulator #(.MOD_AHEAD(2)) modulator_ahead (
        .ref_clk, .rst_n, .int_n, .frac, .recip, .gain(gain_ahead), .integer_only(1'b0), .restart,
        .modulus(modulus_ahead), .wrap(), .code(code_ahead), .clipped(),
        .applied_residue(applied_residue_ahead), .applied_valid(applied_valid_ahead)
    );

    gain_lms trim_ahead (
        .ref_clk, .rst_n, .int_n, .frac, .gain_init, .load, .gear, .residue(applied_residue_ahead),
        .residue_valid(applied_valid_ahead), .sampler_on(1'b1), .hit(window_hit), .sign, .gain(gain_ahead),
        .gain_range()
    );

    wire b0, b1, b2, b3, b4, b5, m0, m1, m2, c0, c1, c2, c3, c4, c5, c6;
    wire cosim_sampler_en, cosim_helper_en, cosim_preset, cosim_bias_en, cosim_ldo_en;

    logic div_clk = 1'b0;
    logic hit     = 1'b1;

    loop_logic #(.BAND(37)) cosim (
        .ref_clk, .sign, .div_clk, .hit, .edge_lo(1'b0), .edge_hi(1'b0), .b0, .b1, .b2, .b3, .b4, .b5, .m0, .m1, .m2,
        .c0, .c1, .c2, .c3, .c4, .c5, .c6, .sampler_en(cosim_sampler_en),
        .helper_en(cosim_helper_en), .preset(cosim_preset), .bias_en(cosim_bias_en),
        .ldo_en(cosim_ldo_en)
    );

    // A second wrapper sees the reference high at time 0.
    wire ref_inverted = !ref_clk;
    wire [20:0] inverted_outputs;

    loop_logic #(.BAND(37)) cosim_inverted (
        .ref_clk(ref_inverted), .sign, .div_clk, .hit, .edge_lo(1'b0), .edge_hi(1'b0),
        .b0(inverted_outputs[0]), .b1(inverted_outputs[1]), .b2(inverted_outputs[2]),
        .b3(inverted_outputs[3]), .b4(inverted_outputs[4]), .b5(inverted_outputs[5]),
        .m0(inverted_outputs[6]), .m1(inverted_outputs[7]), .m2(inverted_outputs[8]),
        .c0(inverted_outputs[9]), .c1(inverted_outputs[10]), .c2(inverted_outputs[11]),
        .c3(inverted_outputs[12]), .c4(inverted_outputs[13]), .c5(inverted_outputs[14]),
        .c6(inverted_outputs[15]), .sampler_en(inverted_outputs[16]),
        .helper_en(inverted_outputs[17]), .preset(inverted_outputs[18]),
        .bias_en(inverted_outputs[19]), .ldo_en(inverted_outputs[20])
    );

    wire [20:0] cosim_outputs = {b0, b1, b2, b3, b4, b5, m0, m1, m2, c0, c1, c2, c3, c4, c5, c6,
                                 cosim_sampler_en, cosim_helper_en, cosim_preset, cosim_bias_en,
                                 cosim_ldo_en};
    wire [5:0]  cosim_band    = {b5, b4, b3, b2, b1, b0};
    wire [2:0]  cosim_modulus = {m2, m1, m0};
    wire [6:0]  cosim_code    = {c6, c5, c4, c3, c2, c1, c0};

    // BOOKKEEPING
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("pass  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // Icarus 13 gives a wrong $isunknown on some concatenations over 32 bits, so the
    // reduction XOR is used instead: it is x whenever any bit is x or z.
    function automatic bit outputs_unknown();
        return (^{modulus, code, clipped, gain, gain_range, modulus_ahead, code_ahead}) === 1'bx;
    endfunction

    int unknown_outputs = 0;

    always @(negedge ref_clk) begin
        #1;
        if (outputs_unknown() || (^{cosim_outputs, inverted_outputs}) === 1'bx)
            unknown_outputs++;
    end

    // BEHAVIOURAL DTC AND LOOP
    // The error is in VCO periods, positive when the DTC edge is late. The loop constants
    // differ from the logic's replica on purpose.
    localparam real LOOP_PROPORTIONAL = 0.2;
    localparam real LOOP_INTEGRAL     = 0.005;
    localparam real NOISE             = 0.0014;             // 2 ps at 1435 ps

    // The windowed loop stands for the slow corner: no charge outside the window and a
    // flat sampler curve over its early end, so an edge moved out of the window by a wrap
    // comes back only through the weak helper. Outside the window only the first edge of
    // a run of misses reads its own side, and the rest read late, as the sampler model does.
    localparam real WINDOW_EARLY = -0.26;                  // VCO periods
    localparam real WINDOW_LATE  = 0.27;
    localparam real FLAT_EARLY   = -0.2;
    localparam real HELPER       = 0.0002;

    typedef enum {SIGN_MODEL, SIGN_RANDOM, SIGN_WINDOW} sign_source_t;

    sign_source_t source;
    real          true_gain;
    real          loop_phase, loop_frequency;
    int           seed;

    // Launch history: code, modulus, residue and the K before each falling edge.
    int          launch;
    int unsigned residue_of [HISTORY];
    int unsigned code_of [HISTORY], code_ahead_of [HISTORY];
    int unsigned modulus_of [HISTORY], modulus_ahead_of [HISTORY];
    longint      gain_of [HISTORY];
    longint      gain_before;
    int unsigned reference_dropped;
    int          code_mismatches;

    function automatic real channel();
        return int_n + frac / 65536.0;
    endfunction

    function automatic int unsigned residue_at(input int j);
        return (longint'(j) * frac) % 65536;
    endfunction

    function automatic int unsigned carry_into(input int j);
        return ((longint'(j) * frac) >> 16) - ((longint'(j - 1) * frac) >> 16);
    endfunction

    function automatic real exact_code(input int unsigned r, input longint k);
        return (1.0 - r / 65536.0) * (k / 65536.0) / channel();
    endfunction

    // Bit-exact model of the residue modulator's fixed-point path.
    function automatic int unsigned reference_code(input int unsigned r, input longint k);
        longint unsigned scaled, value, total;
        scaled = ((65536 - r) * longint'(recip)) >> 16;
        value  = (scaled * (k >> 10)) >> 13;
        total  = value + reference_dropped;
        reference_dropped = total & 4095;
        return (total >> 12) > 127 ? 127 : total >> 12;
    endfunction

    task automatic start(input int n, input real f, input real k_init, input real k_true,
                         input sign_source_t how);
        @(negedge ref_clk);
        #1 rst_n = 1'b0;
        int_n     = 4'(n);
        frac      = 16'($rtoi(f * 65536.0 + 0.5));
        recip     = 16'($rtoi(524288.0 / channel() + 0.5));
        gain_init = 27'($rtoi(k_init * 65536.0 + 0.5));
        true_gain = k_true;
        source    = how;
        loop_phase = 0.0;
        loop_frequency = 0.0;
        window_hit = 1'b1;
        reference_dropped = 0;
        code_mismatches = 0;
        launch = -1;
        load      = 1'b1;
        restart   = 1'b1;
        @(posedge ref_clk);
        #2 rst_n = 1'b1;
        @(negedge ref_clk);
        #1;
        load    = 1'b0;
        restart = 1'b0;
        gain_before = gain;
    endtask

    // One reference period from inside the high phase: the falling edge launches, the
    // rising edge samples with the code just launched.
    task automatic run_cycle();
        int j;
        real late, late_pull;

        @(negedge ref_clk);
        #1;
        load = 1'b0;
        launch++;
        j = launch % HISTORY;
        residue_of[j]       = residue_at(launch);
        code_of[j]          = code;
        code_ahead_of[j]    = code_ahead;
        modulus_of[j]       = modulus;
        modulus_ahead_of[j] = modulus_ahead;
        gain_of[j]          = gain_before;
        if (code != reference_code(residue_of[j], gain_before))
            code_mismatches++;

        @(posedge ref_clk);
        #1;
        gain_before = gain;
        if (source == SIGN_RANDOM) begin
            sign = $random(seed) & 1;
        end else begin
            late = code * channel() / true_gain - (1.0 - residue_of[j] / 65536.0)
                 - loop_phase + NOISE * $dist_normal(seed, 0, 1000) / 1000.0;
            if (source == SIGN_WINDOW && (late < WINDOW_EARLY || late > WINDOW_LATE)) begin
                sign = window_hit ? late > 0.0 : 1'b1;
                window_hit = 1'b0;
                loop_frequency += late < 0.0 ? -HELPER : HELPER;
                loop_phase     += loop_frequency;
            end else begin
                if (source == SIGN_WINDOW && late < FLAT_EARLY)
                    late_pull = 0.0;
                else
                    late_pull = late;
                sign = late > 0.0;
                window_hit = 1'b1;
                loop_frequency += LOOP_INTEGRAL * late_pull;
                loop_phase     += LOOP_PROPORTIONAL * late_pull + loop_frequency;
            end
        end
    endtask

    task automatic run(input int cycles);
        repeat (cycles) run_cycle();
    endtask

    // TESTS
    int  errors;
    real worst, mean_code, mean_exact, k_end;
    bit  flag_early;

    initial begin
        seed = 2024;

        // Reset: every output known while reset is held, before any clock edge.
        #1 rst_n = 1'b0;
        #1;
        check(!outputs_unknown(), "reset: no output unknown during reset");
        check((^cosim_outputs) !== 1'bx && cosim_bias_en && cosim_ldo_en && cosim_preset
              && cosim_band == 6'd37 && cosim_modulus == 3'd5 && cosim_code == 7'd0,
              "wrapper: outputs defined before the first edge (band 37, modulus 5, code 0, preset, supplies on)");

        check((^inverted_outputs) !== 1'bx && inverted_outputs[18] && inverted_outputs[15:9] == 7'd0
              && inverted_outputs[8:6] == 3'd5,
              "wrapper, reference high at 0: outputs defined before the first edge (modulus 5, code 0, preset)");

        // Wrapper: the first falling edge launches code 51 for residue 0, then 3 and 6.
        @(negedge ref_inverted);
        #1;
        check(inverted_outputs[15:9] == 7'd51 && inverted_outputs[8:6] == 3'd5,
              $sformatf("wrapper, reference high at 0: first falling edge launches code 51 (got %0d)",
                        inverted_outputs[15:9]));
        @(negedge ref_clk);
        #1;
        check(cosim_code == 7'd51 && cosim_modulus == 3'd5 && !cosim_preset && cosim_sampler_en,
              $sformatf("wrapper: first falling edge launches code 51, modulus 5 (got %0d, %0d)",
                        cosim_code, cosim_modulus));
        @(negedge ref_clk);
        #1;
        check(cosim_code == 7'd3 && cosim_modulus == 3'd6,
              $sformatf("wrapper: second launch code 3, modulus 6 (got %0d, %0d)",
                        cosim_code, cosim_modulus));
        @(negedge ref_clk);
        #1;
        check(cosim_code == 7'd6 && cosim_modulus == 3'd6,
              $sformatf("wrapper: third launch code 6, modulus 6 (got %0d, %0d)",
                        cosim_code, cosim_modulus));

        // Channel 13.9375 over two residue periods.
        start(13, 0.9375, 714.0, 714.0, SIGN_MODEL);
        check(modulus == 3'd5 && code == 0 && gain == 27'(714 * GAIN_ONE) && !gain_range,
              "channel 13.9375: reset values (modulus N - 8, code 0, K 714)");
        run(33);

        errors = 0;
        for (int j = 0; j < 32; j++)
            if (modulus_of[j] != 13 - 8 + carry_into(j + 1))
                errors++;
        check(errors == 0 && modulus_of[0] == 5 && modulus_of[1] == 6 && modulus_of[15] == 6
              && modulus_of[16] == 5 && modulus_of[31] == 6,
              $sformatf("channel 13.9375: modulus sequence over 32 launches (%0d wrong)", errors));
        check(code_mismatches == 0,
              $sformatf("channel 13.9375: code sequence matches the reference (%0d wrong)",
                        code_mismatches));

        errors = 0;
        worst = 0.0;
        for (int j = 0; j < 32; j++) begin
            real distance;
            distance = code_of[j] - exact_code(residue_of[j], gain_of[j]);
            if (distance < 0.0)
                distance = -distance;
            if (distance > worst)
                worst = distance;
        end
        check(worst < 1.0, $sformatf("channel 13.9375: every code within 1 LSB of (1 - r) K / N.F (worst %.3f)",
                                     worst));
        check(code_of[0] == 51 && code_of[1] == 3 && code_of[2] == 6,
              $sformatf("channel 13.9375: codes 51, 3, 6 for residues 0, 15/16, 14/16 (got %0d, %0d, %0d)",
                        code_of[0], code_of[1], code_of[2]));

        errors = 0;
        for (int j = 0; j < 31; j++)
            if (modulus_ahead_of[j] != modulus_of[j + 1] || code_ahead_of[j] != code_of[j])
                errors++;
        check(errors == 0, $sformatf("MOD_AHEAD 2: modulus one launch earlier, same codes (%0d wrong)",
                                     errors));

        worst = 0.0;
        for (int first = 0; first <= 16; first++) begin
            mean_code = 0.0;
            mean_exact = 0.0;
            for (int j = first; j < first + 16; j++) begin
                mean_code += code_of[j] / 16.0;
                mean_exact += exact_code(residue_of[j], gain_of[j]) / 16.0;
            end
            if (mean_code - mean_exact > worst)
                worst = mean_code - mean_exact;
            if (mean_exact - mean_code > worst)
                worst = mean_exact - mean_code;
        end
        check(worst <= 1.0 / 16.0,
              $sformatf("error feedback: 16-launch mean within 1/16 LSB of exact (worst %.4f)", worst));
        check(!gain_range, "channel 13.9375: no GAIN_RANGE at the true gain");

        // Integer channel: x stays zero, so K holds under random signs.
        start(12, 0.0, 714.0, 714.0, SIGN_RANDOM);
        run(3000);
        check(gain == 27'(714 * GAIN_ONE) && !gain_range,
              $sformatf("integer channel 12: K held at 714 under random signs (K %.5f)",
                        gain / 65536.0));
        errors = 0;
        for (int j = 0; j < HISTORY; j++)
            if (modulus_of[j] != 4)
                errors++;
        check(errors == 0, "integer channel 12: modulus stays 4");

        // K too large and too small against the behavioural DTC.
        start(13, 0.9375, 750.0, 714.0, SIGN_MODEL);
        run(12000);
        k_end = gain / 65536.0;
        check(k_end < 750.0 - 18.0 && k_end > 700.0 && !gain_range,
              $sformatf("K too large: 750 moves down toward 714 (K %.3f after 12000 cycles)", k_end));

        start(13, 0.9375, 680.0, 714.0, SIGN_MODEL);
        run(12000);
        k_end = gain / 65536.0;
        check(k_end > 680.0 + 17.0 && k_end < 728.0 && !gain_range,
              $sformatf("K too small: 680 moves up toward 714 (K %.3f after 12000 cycles)", k_end));

        start(12, 1.0 / 64.0, 750.0, 714.0, SIGN_MODEL);
        run(12000);
        k_end = gain / 65536.0;
        check(k_end < 750.0 && !gain_range,
              $sformatf("near-integer 12 + 1/64: K too large moves down (K %.3f after 12000 cycles)",
                        k_end));

        // Gear 0 crosses the whole DTC spread within one 4096-cycle gear at F = 1/64.
        gear = 2'd0;
        start(13, 1.0 / 64.0, 560.0, 860.0, SIGN_MODEL);
        run(4096);
        k_end = gain / 65536.0;
        check(k_end > 860.0 * 0.98 && k_end < 860.0 * 1.02,
              $sformatf("gear 0 at 13 + 1/64: K from 560 within 2%% of 860 in 4096 cycles (K %.2f)", k_end));

        start(13, 1.0 / 64.0, 860.0, 560.0, SIGN_MODEL);
        run(4096);
        k_end = gain / 65536.0;
        check(k_end > 560.0 * 0.98 && k_end < 560.0 * 1.02,
              $sformatf("gear 0 at 13 + 1/64: K from 860 within 2%% of 560 in 4096 cycles (K %.2f)", k_end));

        // Near-integer channel with no charge outside the window: K 27% high moves the edge
        // out of the window at every wrap, and the edge comes back early and slowly.
        start(12, 511.0 / 512.0, 714.0, 560.0, SIGN_WINDOW);
        run(16384);
        k_end = gain / 65536.0;
        check(k_end > 560.0 * 0.98 && k_end < 560.0 * 1.02,
              $sformatf("gear 0 at 12 + 511/512 with a window: K from 714 within 2%% of 560 in 32 wraps (K %.2f)",
                        k_end));

        // Gear 3 holds K whatever the signs.
        gear = 2'd3;
        start(13, 0.9375, 750.0, 714.0, SIGN_MODEL);
        run(2000);
        check(gain == 27'(750 * GAIN_ONE), $sformatf("gear 3: K held at 750 (K %.5f)", gain / 65536.0));
        gear = 2'd2;

        // GAIN_RANGE: more than 127 codes for one VCO period (127 x 9.5 = 1206.5).
        start(9, 0.5, 1190.0, 1300.0, SIGN_MODEL);
        run(10);
        flag_early = gain_range;
        run(30000);
        k_end = gain / 65536.0;
        check(!flag_early && gain_range && k_end > 1206.5,
              $sformatf("GAIN_RANGE: set once K passes 127 codes a period at 9.5 (K %.2f)", k_end));

        // GAIN_RANGE: K pinned at the lower rail by a DTC with too large a step.
        start(13, 0.9375, 262.0, 200.0, SIGN_MODEL);
        run(10);
        flag_early = gain_range;
        run(12000);
        check(!flag_early && gain_range && gain <= GAIN_MIN + NEAR_RAIL,
              $sformatf("GAIN_RANGE: set with K held at the lower rail (K %.4f)", gain / 65536.0));

        // Non-converging DTC: the true K is beyond the upper rail, so K must end on it.
        start(13, 0.9375, 1990.0, 2300.0, SIGN_MODEL);
        run(30000);
        errors = 0;
        for (int j = 0; j < HISTORY; j++)
            if (exact_code(residue_of[j], gain_of[j]) > 128.0 && code_of[j] != 127)
                errors++;
        check(gain_range && gain >= GAIN_MAX - NEAR_RAIL,
              $sformatf("non-converging DTC: GAIN_RANGE set and K at the upper rail (K %.4f)",
                        gain / 65536.0));
        check(errors == 0, $sformatf("non-converging DTC: codes saturate at 127 (%0d wrapped)", errors));

        check(unknown_outputs == 0,
              $sformatf("no output unknown after any falling edge (%0d seen)", unknown_outputs));

        if (failed != 0)
            $fatal(0, "%0d checks failed", failed);
        $finish(0);
    end

    // The count is printed last, after any message of $fatal.
    final $display("%0d passed, %0d failed", passed, failed);

endmodule
