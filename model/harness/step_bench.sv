// Step run of the block models under the loop logic's own wrapper, from a given loop state.
`timescale 1ps/1fs

module step_bench;

    parameter int  INT_N      = 13;
    parameter int  FRAC       = 61440;
    parameter int  RECIP      = 37617;
    parameter int  GAIN_INIT  = 46792704;
    parameter int  BAND       = 32;
    parameter int  CYCLES     = 35;
    parameter int  STEP_AFTER = 10;

    // STATE
    real vctrl;
    real vc1;
    real phase_s;                        // s, sampled error of cycle 0, positive late
    real frequency_ppm;                  // ring against the channel at the start
    real step_period;                    // reference step, a share of the VCO period

    real t_ref;
    real t_vco;

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real plusarg(input string name);
        real value;

        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "step bench: +%s= is missing", name);
        return value;
    endfunction

    // REFERENCE
    // Edge -1 releases the logic's reset, and each later edge k rises at (k + 1.5) t_ref,
    // delayed by the step from edge STEP_AFTER on.
    logic ref_clk = 1'b0;

    // LOGIC
    wire b0, b1, b2, b3, b4, b5, m0, m1, m2, c0, c1, c2, c3, c4, c5, c6;
    wire sampler_en, helper_en, preset, bias_en, ldo_en;
    wire sign;
    wire ref_logic, div_logic, edge_lo, edge_hi, hit_logic;

    loop_logic #(
        .INT_N    (INT_N),
        .FRAC     (FRAC),
        .RECIP    (RECIP),
        .GAIN_INIT(GAIN_INIT),
        .BAND     (BAND),
        .LOOP_ON  (1)
    ) logic_core (
        .ref_clk   (ref_clk),
        .sign      (sign),
        .div_clk   (div_logic),
        .hit       (hit_logic),
        .edge_lo   (edge_lo),
        .edge_hi   (edge_hi),
        .b0(b0), .b1(b1), .b2(b2), .b3(b3), .b4(b4), .b5(b5),
        .m0(m0), .m1(m1), .m2(m2),
        .c0(c0), .c1(c1), .c2(c2), .c3(c3), .c4(c4), .c5(c5), .c6(c6),
        .sampler_en(sampler_en),
        .helper_en (helper_en),
        .preset    (preset),
        .bias_en   (bias_en),
        .ldo_en    (ldo_en)
    );

    // MODELS
    // Band, preset and regulator enable are static, as in the transistor run, and the
    // rest comes from the logic. The bias enable stays low because the run sets the
    // bias ready itself, once the state is placed.
    localparam logic [5:0] BAND_BITS = 6'(BAND);

    wire [7:0] phases;

    pll_core core (
        .ref_clk  (ref_clk),
        .ref_logic(ref_logic),
        .sign     (sign),
        .d_b0(BAND_BITS[0]), .d_b1(BAND_BITS[1]), .d_b2(BAND_BITS[2]),
        .d_b3(BAND_BITS[3]), .d_b4(BAND_BITS[4]), .d_b5(BAND_BITS[5]),
        .d_m0(m0), .d_m1(m1), .d_m2(m2),
        .d_c0(c0), .d_c1(c1), .d_c2(c2), .d_c3(c3), .d_c4(c4), .d_c5(c5), .d_c6(c6),
        .d_smp_en (sampler_en),
        .d_help_en(helper_en),
        .d_preset (1'b0),
        .d_bias_en(1'b0),
        .d_ldo_en (1'b1),
        .out0(phases[0]), .out1(phases[1]), .out2(phases[2]), .out3(phases[3]),
        .out4(phases[4]), .out5(phases[5]), .out6(phases[6]), .out7(phases[7]),
        .div_logic(div_logic),
        .edge_lo  (edge_lo),
        .edge_hi  (edge_hi),
        .hit_logic(hit_logic)
    );

    // RUN
    // Each sample also keeps the DTC edges that fell outside the window since the last
    // sample, and whether the helper pumped in that time. The sampler counts every DTC edge
    // in held_count but only the paired ones in error_count, so the two counts are read
    // together here, without a race against the DTC edge.
    int   recorded = 0;
    real  errors [CYCLES];
    int   outside [CYCLES];
    logic pumped [CYCLES];
    int   unpaired = 0;
    logic pumping = 1'b0;

    always @(core.pump_current)
        if (core.pump_current != 0.0)
            pumping = 1'b1;

    always @(core.error_count)
        if (recorded < CYCLES) begin
            errors[recorded]  = core.error;
            outside[recorded] = core.held_count - core.error_count - unpaired;
            pumped[recorded]  = pumping || core.pump_current != 0.0;
            unpaired          = core.held_count - core.error_count;
            pumping           = 1'b0;
            recorded++;
        end

    initial begin
        vctrl         = plusarg("vctrl");
        vc1           = plusarg("vc1");
        phase_s       = plusarg("phase_s");
        frequency_ppm = plusarg("frequency_ppm");
        step_period   = plusarg("step_period");
        t_ref         = model_pkg::value("t_ref");
        t_vco         = t_ref / (INT_N + FRAC / 65536.0);
    end

    // PLACEMENT
    // The models stay unpowered through the reset edge, so no window or pump acts
    // before the state is placed. Once the first code is on the DTC, the bias is
    // settled, the filter nodes and ring trim are set, and the ring phase is placed
    // to give cycle 0 its sampled error. This runs apart from the reference process,
    // because the step restarts the reference with disable fork and would otherwise
    // cancel a placement still waiting when STEP_AFTER is 0.
    initial begin
        real first_edge;
        real first_tap;
        real whole;

        wait (ref_clk === 1'b1);
        wait (ref_clk === 1'b0);
        #1;
        core.xbias.ready = 1'b1;
        core.xbias.vmid  = model_pkg::value("filter_vmid");
        core.xfilt.load(vctrl, vc1);
        core.xring.retune(1.0);
        core.xring.retune((1.0 + frequency_ppm * 1e-6) / t_vco / core.xring.frequency(BAND_BITS, vctrl));
        #1;
        first_edge = 1.5 * t_ref + core.xdtc.delay_of(core.code);
        first_tap  = first_edge - phase_s;
        whole      = $floor(core.xring.phase_at(now())) + 64.0;
        core.xring.align(first_tap, whole);
        core.xdiv.start(whole);
    end

    // REFERENCE PROCESS
    initial begin
        wait (t_ref > 0.0);
        fork
            forever begin
                #(model_pkg::delay_ps(t_ref / 2.0));
                ref_clk = 1'b1;
                #(model_pkg::delay_ps(t_ref / 2.0));
                ref_clk = 1'b0;
            end
        join_none

        // Reference step, on every edge from STEP_AFTER on.
        wait (ref_clk === 1'b1);
        for (int k = 0; k < STEP_AFTER; k++)
            @(posedge ref_clk);
        @(negedge ref_clk);
        disable fork;
        #(model_pkg::delay_ps(t_ref / 2.0 + step_period * t_vco));
        forever begin
            ref_clk = 1'b1;
            #(model_pkg::delay_ps(t_ref / 2.0));
            ref_clk = 1'b0;
            #(model_pkg::delay_ps(t_ref / 2.0));
        end
    end

    task automatic print_samples();
        for (int k = 0; k < recorded; k++) begin
            $display("error_%0d = %.6e", k, errors[k]);
            $display("outside_%0d = %0d", k, outside[k]);
            $display("helper_%0d = %0d", k, pumped[k]);
        end
    endtask

    initial begin
        wait (recorded == CYCLES);
        print_samples();
        $finish;
    end

    // The DTC edges outside the window after the last sample tell a run that lost the
    // window at its end from one that only started late.
    initial begin
        #(model_pkg::delay_ps((CYCLES + 4) * model_pkg::value("t_ref")));
        print_samples();
        $display("outside_tail = %0d", core.held_count - core.error_count - unpaired);
        $fatal(1, "step bench: only %0d of %0d cycles sampled inside the window", recorded, CYCLES);
    end

endmodule
