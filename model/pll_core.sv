// Loop top of the block models, wired as the transistor top.
`timescale 1ps/1fs

module pll_core (
    input  logic ref_clk,
    output logic ref_logic,
    output logic sign,
    input  logic d_b0, d_b1, d_b2, d_b3, d_b4, d_b5,
    input  logic d_m0, d_m1, d_m2,
    input  logic d_c0, d_c1, d_c2, d_c3, d_c4, d_c5, d_c6,
    input  logic d_smp_en,
    input  logic d_help_en,
    input  logic d_preset,
    input  logic d_bias_en,
    input  logic d_ldo_en,
    output logic out0, out1, out2, out3, out4, out5, out6, out7,
    output logic div_logic,
    output logic edge_lo,
    output logic edge_hi,
    output logic hit_logic
);

    // PARAMETER SET
    // Names that no block model uses are still read, so that a set missing one fails here.
    initial begin
        string corner;

        corner = model_pkg::text("corner");
        if (corner != "tt" && corner != "ss_cold" && corner != "ff_hot" && corner != "nominal")
            $fatal(1, "pll_core: corner %s is not tt, ss_cold, ff_hot or nominal", corner);
        if (model_pkg::value("vdd") <= 0.0 || model_pkg::value("t_ref") <= 0.0)
            $fatal(1, "pll_core: vdd and t_ref must be positive");
        if (model_pkg::value("ring_v_mid") <= 0.0)
            $fatal(1, "pll_core: ring_v_mid must be positive");
    end

    // LOGIC BUFFERS
    logic [5:0] band;
    logic [2:0] modulus;
    logic [6:0] code;

    assign band      = {d_b5, d_b4, d_b3, d_b2, d_b1, d_b0};
    assign modulus   = {d_m2, d_m1, d_m0};
    assign code      = {d_c6, d_c5, d_c4, d_c3, d_c2, d_c1, d_c0};
    assign ref_logic = ref_clk;

    // SUPPLY AND BIAS
    logic bias_ready;
    logic vreg_ready;
    real  vmid;

    bias xbias (
        .en   (d_bias_en),
        .ready(bias_ready),
        .vmid (vmid)
    );

    ldo xldo (
        .en        (d_ldo_en),
        .bias_ready(bias_ready),
        .ready     (vreg_ready)
    );

    // FILTER
    real pump_current;
    real packet_charge;
    int  packet_count;
    real seg_time, seg_a, seg_b, seg_c, seg_tau;
    int  seg_count;
    real vctrl;
    real vc1;

    filter xfilt (
        .preset       (d_preset),
        .vmid         (vmid),
        .pump_current (pump_current),
        .packet_charge(packet_charge),
        .packet_count (packet_count),
        .seg_time     (seg_time),
        .seg_a        (seg_a),
        .seg_b        (seg_b),
        .seg_c        (seg_c),
        .seg_tau      (seg_tau),
        .seg_count    (seg_count),
        .vctrl        (vctrl),
        .vc1          (vc1)
    );

    vflags xflags (
        .clk     (ref_clk),
        .seg_time(seg_time),
        .seg_a   (seg_a),
        .seg_b   (seg_b),
        .seg_c   (seg_c),
        .seg_tau (seg_tau),
        .edge_lo (edge_lo),
        .edge_hi (edge_hi)
    );

    // OSCILLATOR AND DIVIDER
    real target;
    int  target_count;
    real edge_time;
    int  edge_count;
    logic win;
    real tap_time;
    int  tap_cycle;
    int  cycle;

    ring xring (
        .running     (vreg_ready),
        .band        (band),
        .seg_time    (seg_time),
        .seg_a       (seg_a),
        .seg_b       (seg_b),
        .seg_c       (seg_c),
        .seg_tau     (seg_tau),
        .seg_count   (seg_count),
        .target      (target),
        .target_count(target_count),
        .edge_time   (edge_time),
        .edge_count  (edge_count)
    );

    divider xdiv (
        .modulus     (modulus),
        .edge_time   (edge_time),
        .edge_count  (edge_count),
        .target      (target),
        .target_count(target_count),
        .out         (div_logic),
        .win         (win),
        .tap_time    (tap_time),
        .tap_cycle   (tap_cycle),
        .cycle       (cycle)
    );

    // DTC
    logic refd;
    real  refd_time;

    dtc xdtc (
        .ref_clk  (ref_clk),
        .code     (code),
        .ready    (bias_ready),
        .out      (refd),
        .edge_time(refd_time)
    );

    // DETECTOR
    real held;
    int  held_count;
    real error;
    int  error_count;

    sampler xsmp (
        .smp          (refd),
        .smp_time     (refd_time),
        .win          (win),
        .en           (d_smp_en),
        .ready        (bias_ready),
        .tap_time     (tap_time),
        .tap_cycle    (tap_cycle),
        .cycle        (cycle),
        .held         (held),
        .held_count   (held_count),
        .packet_charge(packet_charge),
        .packet_count (packet_count),
        .error        (error),
        .error_count  (error_count),
        .hit          (hit_logic)
    );

    strongarm xcmp (
        .held      (held),
        .held_count(held_count),
        .out       (sign)
    );

    helper xhelp (
        .refd   (refd),
        .win    (win),
        .en     (d_help_en),
        .ready  (bias_ready),
        .current(pump_current)
    );

    // OUTPUTS
    // The eight phases are not generated, because an edge every eighth of a period
    // would cost more than the whole loop. The loop itself does not use them.
    assign {out7, out6, out5, out4, out3, out2, out1, out0} = 8'b0;

endmodule
