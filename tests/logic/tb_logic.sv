// Self-checking bench of the loop logic closed around the real-number block models.
`timescale 1ps/1fs

module tb_logic;

    // REGISTER MAP
    localparam logic [7:0] CTRL      = 8'h00;
    localparam logic [7:0] CHANNEL   = 8'h04;
    localparam logic [7:0] RECIP     = 8'h08;
    localparam logic [7:0] GAIN_INIT = 8'h0C;
    localparam logic [7:0] STATUS    = 8'h14;
    localparam logic [7:0] BAND      = 8'h18;
    localparam logic [7:0] GAIN      = 8'h1C;

    localparam logic [31:0] ENABLE = 32'h1;
    localparam logic [31:0] RELOCK = 32'h100;

    localparam int IDLE_STEP = 0, BIAS_STEP = 1, BAND_STEP = 2, ACQUIRE_STEP = 3, TRACK_STEP = 4,
                   LOCKED_STEP = 5;

    localparam real GAIN_TOP = 134217727.0 / 65536.0;          // upper rail of K

    // REFERENCE
    // 50% duty from the parameter set's period, first rising edge at half a period.
    logic ref_clk = 1'b0;
    real  t_ref;

    initial begin
        t_ref = model_pkg::value("t_ref");
        forever begin
            #(model_pkg::delay_ps(t_ref / 2.0));
            ref_clk = ~ref_clk;
        end
    end

    // LOGIC AND MODELS
    logic        rst_n = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [31:0] prdata;
    wire         pready, pslverr;
    wire  [5:0]  band;
    wire  [2:0]  modulus;
    wire  [6:0]  code;
    wire         sampler_en, helper_en, filter_preset, bias_en, ldo_en, locked;
    wire         sign, hit, div_clk, edge_lo, edge_hi, ref_logic;
    wire  [7:0]  phases;

    pll_logic logic_core (
        .ref_clk(ref_logic), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .pslverr, .sign, .hit, .div_clk, .edge_lo, .edge_hi, .band, .modulus, .code, .sampler_en,
        .helper_en, .filter_preset, .bias_en, .ldo_en, .locked
    );

    pll_core core (
        .ref_clk, .ref_logic, .sign,
        .d_b0(band[0]), .d_b1(band[1]), .d_b2(band[2]), .d_b3(band[3]), .d_b4(band[4]), .d_b5(band[5]),
        .d_m0(modulus[0]), .d_m1(modulus[1]), .d_m2(modulus[2]),
        .d_c0(code[0]), .d_c1(code[1]), .d_c2(code[2]), .d_c3(code[3]),
        .d_c4(code[4]), .d_c5(code[5]), .d_c6(code[6]),
        .d_smp_en(sampler_en), .d_help_en(helper_en), .d_preset(filter_preset),
        .d_bias_en(bias_en), .d_ldo_en(ldo_en),
        .out0(phases[0]), .out1(phases[1]), .out2(phases[2]), .out3(phases[3]),
        .out4(phases[4]), .out5(phases[5]), .out6(phases[6]), .out7(phases[7]),
        .div_logic(div_clk), .edge_lo, .edge_hi, .hit_logic(hit)
    );

    // APB
    task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read_data);
        @(posedge ref_clk);
        #1;
        psel   = 1'b1;
        pwrite = write;
        paddr  = address;
        pwdata = data;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        do @(posedge ref_clk); while (!pready);
        read_data = prdata;
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        apb(1'b1, address, data, ignored);
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] data);
        apb(1'b0, address, 32'h0, data);
    endtask

    // MODEL VIEWS
    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real vctrl_now();
        return model_pkg::trajectory(core.seg_a, core.seg_b, core.seg_c, core.seg_tau, now() - core.seg_time);
    endfunction

    function automatic real gain_now();
        return logic_core.gain / 65536.0;
    endfunction

    // K of the DTC in use: the reference period over the end-point step.
    function automatic real true_gain();
        return t_ref * 127.0 / (core.xdtc.delay[127] - core.xdtc.delay[0]);
    endfunction

    // The ring's frequency is moved through its trim, as warming or a supply step would.
    task automatic set_ring_scale(input real scale);
        core.xring.retune(scale);
    endtask

    // The search keeps the fastest band that is not faster than the target at vmid.
    function automatic int kept_band(input real target);
        for (int b = 0; b < 64; b++)
            if (core.xring.scale * core.xring.band_frequency[b] <= target)
                return b;
        return 63;
    endfunction

    // The band search resolves a count of 256, so a band kept for a target within 0.5%
    // of the true one is as good.
    function automatic bit band_is_kept(input int chosen, input real target);
        return chosen >= kept_band(1.005 * target) && chosen <= kept_band(0.995 * target);
    endfunction

    // BOOKKEEPING
    string case_name;
    int    cases = 0;
    int    failures = 0;
    int    case_checks_failed;
    int    assertions_before;
    string failed_cases [$];

    task automatic check(input bit condition, input string what);
        if (condition)
            $display("pass  %s: %s", case_name, what);
        else begin
            $display("FAIL  %s: %s", case_name, what);
            case_checks_failed++;
        end
    endtask

    task automatic begin_case(input string name);
        case_name          = name;
        case_checks_failed = 0;
        assertions_before  = logic_core.assertion_failures;
        $display("case %s", name);
    endtask

    task automatic end_case();
        check(logic_core.assertion_failures == assertions_before,
              $sformatf("no assertion fired (%0d)", logic_core.assertion_failures - assertions_before));
        cases++;
        if (case_checks_failed != 0) begin
            failures++;
            failed_cases.push_back(case_name);
        end
    endtask

    // STEP WATCH
    // Logs every step, counts the steps entered since the last clear, and keeps vctrl
    // at each entry to ACQUIRE.
    int  entered [8];
    real vctrl_at_acquire;
    int  lol_events;

    string step_names [8] = '{"IDLE", "BIAS", "BAND", "ACQUIRE", "TRACK", "LOCKED", "MANUAL", "?"};
    longint reference_cycles = 0;

    always @(posedge ref_clk) reference_cycles++;

    always @(logic_core.state) begin
        entered[logic_core.state]++;
        if (logic_core.state == ACQUIRE_STEP)
            vctrl_at_acquire = vctrl_now();
        $display("      cycle %0d: %s, band %0d, vctrl %.3f V, K %.2f, count %0d, flags %b%b", reference_cycles,
                 step_names[logic_core.state], band, vctrl_now(), gain_now(), logic_core.count,
                 logic_core.vctrl_low, logic_core.vctrl_high);
    end

    always @(posedge logic_core.lost) lol_events++;

    task automatic clear_watch();
        foreach (entered[i])
            entered[i] = 0;
        lol_events = 0;
    endtask

    // SEQUENCES
    task automatic cold_reset();
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        set_ring_scale(1.0);
        rst_n = 1'b1;
        repeat (2) @(posedge ref_clk);
        clear_watch();
    endtask

    task automatic start(input int n, input int fraction, input real gain);
        real channel;
        channel = n + fraction / 65536.0;
        write_register(CHANNEL, {12'd0, 4'(n), 16'(fraction)});
        write_register(RECIP, 32'($rtoi(524288.0 / channel + 0.5)));
        write_register(GAIN_INIT, 32'($rtoi(gain * 65536.0 + 0.5)));
        write_register(CTRL, ENABLE);
    endtask

    task automatic wait_for_step(input int step, input int limit, output bit reached,
                                 output int cycles);
        reached = 1'b0;
        for (cycles = 0; cycles < limit && !reached; cycles++) begin
            @(negedge ref_clk);
            #1;
            reached = logic_core.state == step;
        end
    endtask

    task automatic run(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Hold LOCKED for a span and require that it never drops.
    task automatic hold_lock(input int count, output bit held);
        held = 1'b1;
        repeat (count) begin
            @(negedge ref_clk);
            #1;
            held = held && locked;
        end
    endtask

    // CASES
    real         k_true;
    real         target;
    real         vctrl_end;
    bit          reached, held;
    int          cycles;
    int          band_before;
    logic [31:0] word;

    task automatic case_fractional();
        begin_case("fractional_13_9375");
        cold_reset();
        k_true = true_gain();
        target = 13.9375 / t_ref;
        start(13, 61440, k_true * 1.03);
        wait_for_step(LOCKED_STEP, 60000, reached, cycles);
        check(reached, $sformatf("LOCKED after %0d cycles from K 3%% high", cycles));
        check(band_is_kept(band, target),
              $sformatf("band %0d, kept %0d", band, kept_band(target)));
        hold_lock(4000, held);
        check(held && logic_core.count >= 255 && logic_core.count <= 257,
              $sformatf("LOCKED held for 4000 cycles, divider count %0d", logic_core.count));
        check(gain_now() > 0.99 * k_true && gain_now() < 1.01 * k_true,
              $sformatf("K %.2f within 1%% of the DTC's %.2f", gain_now(), k_true));
        end_case();
    endtask

    task automatic case_integer(input int n);
        real k_start;
        begin_case($sformatf("integer_%0d_0", n));
        cold_reset();
        k_true  = true_gain();
        k_start = k_true * 1.02;
        target  = n / t_ref;
        start(n, 0, k_start);
        wait_for_step(TRACK_STEP, 30000, reached, cycles);
        check(reached, $sformatf("TRACK after %0d cycles", cycles));
        wait_for_step(LOCKED_STEP, 20000, reached, cycles);
        check(reached && cycles >= 3 * 4096 && cycles < 3 * 4096 + 16,
              $sformatf("LOCKED after three 4096-cycle gears (TRACK %0d cycles)", cycles));
        check(band_is_kept(band, target),
              $sformatf("band %0d, kept %0d", band, kept_band(target)));
        hold_lock(2000, held);
        check(held && logic_core.gain == logic_core.gain_init,
              $sformatf("LOCKED held, K kept at GAIN_INIT on an integer channel (K %.4f)", gain_now()));
        end_case();
    endtask

    // The ring drifts while locked until vctrl reaches one edge flag, and the driver
    // then asks for a relock. The drift is far faster than warming, 12 or 25 ppm a
    // microsecond, and slow enough for the loop to follow with a static error of a few
    // picoseconds where the ring's tuning gain is lowest.
    task automatic case_relock(input bit high_edge);
        real   scale;
        int    drift;
        bit    seen_low, seen_high;
        string side;
        side = high_edge ? "high" : "low";
        begin_case(high_edge ? "relock_high_edge" : "relock_low_edge");
        cold_reset();
        k_true = true_gain();
        start(13, 61440, k_true);
        wait_for_step(LOCKED_STEP, 60000, reached, cycles);
        check(reached, $sformatf("first LOCKED after %0d cycles", cycles));
        band_before = band;

        scale     = 1.0;
        seen_low  = 1'b0;
        seen_high = 1'b0;
        for (drift = 0; drift < 400000 && !logic_core.vctrl_edge && lol_events == 0; drift++) begin
            scale += high_edge ? -5.0e-7 : 2.5e-7;
            set_ring_scale(scale);
            @(posedge ref_clk);
            seen_low  = seen_low || logic_core.vctrl_low;
            seen_high = seen_high || logic_core.vctrl_high;
        end
        vctrl_end = vctrl_now();
        check(logic_core.vctrl_edge && (high_edge ? seen_high && !seen_low : seen_low && !seen_high),
              $sformatf("VCTRL_EDGE with the %s flag after %0d cycles of drift (vctrl %.3f V, ring x %.4f)",
                        side, drift, vctrl_end, scale));
        check(locked && lol_events == 0, $sformatf("still LOCKED with no LOL (%0d)", lol_events));

        write_register(CTRL, ENABLE | RELOCK);
        wait_for_step(ACQUIRE_STEP, 3000, reached, cycles);
        check(reached && vctrl_at_acquire > core.vmid - 0.001 && vctrl_at_acquire < core.vmid + 0.001,
              $sformatf("vctrl recentred to %.4f V on entry to ACQUIRE (vmid %.3f V)", vctrl_at_acquire,
                        core.vmid));
        check(high_edge ? band < band_before : band > band_before,
              $sformatf("band moved from %0d to %0d", band_before, band));
        write_register(STATUS, 32'h0007_0000);
        wait_for_step(LOCKED_STEP, 60000, reached, cycles);
        hold_lock(2000, held);
        vctrl_end = vctrl_now();
        check(reached && held && vctrl_end > 0.55 && vctrl_end < 1.05 && !logic_core.vctrl_edge
              && lol_events == 0,
              $sformatf("LOCKED again with vctrl %.3f V, no edge flag and no LOL", vctrl_end));
        end_case();
    endtask

    // ACQUIRE at F = 1/64 with K 30% off, where each wrap moves the DTC edge out of the
    // window until gear 0 has moved K.
    task automatic case_acquire_gain(input real factor);
        begin_case(factor > 1.0 ? "acquire_k_30_high" : "acquire_k_30_low");
        cold_reset();
        k_true = true_gain();
        start(13, 1024, k_true * factor);
        wait_for_step(LOCKED_STEP, 80000, reached, cycles);
        check(reached, $sformatf("LOCKED after %0d cycles from K %.1f (DTC's %.1f)", cycles,
                                 k_true * factor, k_true));
        check(entered[ACQUIRE_STEP] >= 1 && gain_now() > 0.99 * k_true && gain_now() < 1.01 * k_true,
              $sformatf("K %.2f within 1%% of the DTC's, ACQUIRE entered %0d times", gain_now(),
                        entered[ACQUIRE_STEP]));
        hold_lock(2000, held);
        check(held, "LOCKED held for 2000 cycles");
        end_case();
    endtask

    // A sudden 6% step of the ring, beyond what the sampler can follow.
    task automatic case_loss_of_lock();
        begin_case("loss_of_lock");
        cold_reset();
        k_true = true_gain();
        target = 13.9375 / t_ref;
        start(13, 61440, k_true);
        wait_for_step(LOCKED_STEP, 60000, reached, cycles);
        check(reached, $sformatf("first LOCKED after %0d cycles", cycles));
        band_before = band;

        set_ring_scale(0.94);
        wait_for_step(BAND_STEP, 1000, reached, cycles);
        read_register(STATUS, word);
        check(reached && word[16] && !word[4] && !locked,
              $sformatf("LOL and back to BAND %0d cycles after the step, LOCKED cleared", cycles));
        wait_for_step(LOCKED_STEP, 60000, reached, cycles);
        read_register(STATUS, word);
        check(reached && word[16] && word[4] && band_is_kept(band, target),
              $sformatf("LOCKED again by itself on band %0d (was %0d), LOL kept", band, band_before));
        write_register(STATUS, 32'h0001_0000);
        read_register(STATUS, word);
        hold_lock(2000, held);
        check(!word[16] && held, "LOL cleared by the driver, LOCKED held");
        end_case();
    endtask

    // The sampler's window capture is held low, so ACQUIRE never sees its hits while
    // the loop itself runs.
    task automatic case_acquire_timeout();
        begin_case("acquire_timeout");
        cold_reset();
        k_true = true_gain();
        force hit = 1'b0;
        start(13, 61440, k_true);
        wait_for_step(ACQUIRE_STEP, 5000, reached, cycles);
        check(reached, $sformatf("ACQUIRE after %0d cycles", cycles));
        wait_for_step(BAND_STEP, 8200, reached, cycles);
        read_register(STATUS, word);
        check(reached && cycles >= 8190 && word[18] && !word[4] && entered[LOCKED_STEP] == 0
              && entered[TRACK_STEP] == 0,
              $sformatf("TIMEOUT and back to BAND after %0d cycles in ACQUIRE, never TRACK", cycles));
        release hit;
        wait_for_step(LOCKED_STEP, 60000, reached, cycles);
        check(reached, $sformatf("LOCKED %0d cycles after the capture is released", cycles));
        end_case();
    endtask

    // The DTC step is 0.3 of the nominal, so K would have to be 2300, beyond the upper
    // rail. The driver starts K at 1900, the top of what it expects, where the loop
    // still locks. K must run up to the rail and GAIN_RANGE must rise.
    task automatic case_non_converging();
        real nominal [128];
        real k_start;
        real lowest;
        begin_case("non_converging_dtc");
        cold_reset();
        foreach (nominal[c])
            nominal[c] = core.xdtc.delay[c];
        for (int c = 0; c < 128; c++)
            core.xdtc.delay[c] = nominal[0] + 0.3 * (nominal[c] - nominal[0]);
        k_start = 1900.0;
        start(13, 61440, k_start);
        lowest = k_start;
        for (int cycle = 0; cycle < 60000 && !(logic_core.gain_range && gain_now() >= GAIN_TOP - 1.0);
             cycle++) begin
            @(negedge ref_clk);
            #1 lowest = gain_now() < lowest ? gain_now() : lowest;
        end
        run(2000);
        check(logic_core.gain_range, "GAIN_RANGE set");
        check(gain_now() >= GAIN_TOP - 1.0,
              $sformatf("K ran up from %.1f to its upper rail and stays there (K %.3f, lowest %.1f, DTC's %.1f)",
                        k_start, gain_now(), lowest, true_gain()));
        foreach (nominal[c])
            core.xdtc.delay[c] = nominal[c];
        end_case();
    endtask

    // RUN
    // +only=NAME runs one case while debugging.
    function automatic bit selected(input string name);
        string only;
        return !$value$plusargs("only=%s", only) || only == name;
    endfunction

    initial begin
        #1 rst_n = 1'b0;

        if (selected("non_converging_dtc")) case_non_converging();
        if (selected("fractional_13_9375")) case_fractional();
        if (selected("integer_9_0"))        case_integer(9);
        if (selected("integer_14_0"))       case_integer(14);
        if (selected("relock_low_edge"))    case_relock(1'b0);
        if (selected("relock_high_edge"))   case_relock(1'b1);
        if (selected("acquire_k_30_high"))  case_acquire_gain(1.3);
        if (selected("acquire_k_30_low"))   case_acquire_gain(0.7);
        if (selected("loss_of_lock"))       case_loss_of_lock();
        if (selected("acquire_timeout"))    case_acquire_timeout();

        foreach (failed_cases[i])
            $display("failed case: %s", failed_cases[i]);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
