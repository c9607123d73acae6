// Block checks of the filter, the ring and the parameter reader, one case a run (+test=NAME).
`timescale 1ps/1fs

module block_bench;

    // FILTER
    logic preset = 1'b0;
    real  vmid = 0.8;
    real  pump = 0.0;
    real  packet = 0.0;
    int   packets = 0;
    real  seg_time, seg_a, seg_b, seg_c, seg_tau;
    int   seg_count;
    real  vctrl, vc1;

    filter xfilt (
        .preset       (preset),
        .vmid         (vmid),
        .pump_current (pump),
        .packet_charge(packet),
        .packet_count (packets),
        .seg_time     (seg_time),
        .seg_a        (seg_a),
        .seg_b        (seg_b),
        .seg_c        (seg_c),
        .seg_tau      (seg_tau),
        .seg_count    (seg_count),
        .vctrl        (vctrl),
        .vc1          (vc1)
    );

    // RING
    logic       running = 1'b0;
    logic [5:0] band;
    real        target = 0.0;
    int         target_count = 0;
    real        edge_time;
    int         edge_count;

    ring xring (
        .running     (running),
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

    // SAMPLER
    logic smp = 1'b0;
    real  smp_time = 0.0;
    logic win = 1'b0;
    real  tap_time = 0.0;
    int   tap_cycle = 0;
    int   cycle = 0;
    real  held, smp_packet, smp_error;
    int   held_count, smp_packets, error_count;
    logic hit;

    sampler xsmp (
        .smp          (smp),
        .smp_time     (smp_time),
        .win          (win),
        .en           (1'b1),
        .ready        (1'b1),
        .tap_time     (tap_time),
        .tap_cycle    (tap_cycle),
        .cycle        (cycle),
        .held         (held),
        .held_count   (held_count),
        .packet_charge(smp_packet),
        .packet_count (smp_packets),
        .error        (smp_error),
        .error_count  (error_count),
        .hit          (hit)
    );

    function automatic real vctrl_now();
        return model_pkg::trajectory(seg_a, seg_b, seg_c, seg_tau, $realtime * 1e-12 - seg_time);
    endfunction

    task automatic reach(input real phase);
        target = phase;
        target_count++;
        wait (edge_count == target_count);
        $display("crossing_%0d = %.15e", target_count, edge_time);
    endtask

    string test;
    int    band_number;

    initial begin
        if (!$value$plusargs("test=%s", test))
            $fatal(1, "block bench: no +test=");
        if (!$value$plusargs("band=%d", band_number))
            band_number = 8;
        band = 6'(band_number);

        // CASES
        // filter: load at 1 ps, 10 uA from 2 ns to 7 ns, 20 fC at 12 ns.
        // ring: load at 1 ps, the ring runs from 2 ps, 50 fC at 40 ns.
        // sampler: ring edge at 9.98 ns and DTC edge at 10 ns, both inside the window.
        if (test == "filter") begin
            #1;
            xfilt.load(0.8, 0.7);
            #(2000 - 1);
            pump = 10e-6;
            #3000 $display("vctrl_5ns = %.12e", vctrl_now());
            #2000 pump = 0.0;
            #3000 $display("vctrl_10ns = %.12e", vctrl_now());
            #2000 packet = 20e-15;
            packets++;
            #3000 $display("vctrl_15ns = %.12e", vctrl_now());
            #15000 $display("vctrl_30ns = %.12e", vctrl_now());
        end else if (test == "ring") begin
            #1;
            xfilt.load(0.85, 0.75);
            #1 running = 1'b1;
            reach(25.0);
            #(40000 - $realtime);
            packet = 50e-15;
            packets++;
            reach(60.0);
            reach(60.125);
        end else if (test == "sampler") begin
            win       = 1'b1;
            cycle     = 1;
            tap_time  = 9.98e-9;
            tap_cycle = 1;
            #10000;
            smp_time = 10e-9;
            smp      = 1'b1;
            wait (smp_packets == 1);
            $display("packet_time = %.9e", $realtime * 1e-12);
            $display("packet_charge = %.9e", smp_packet);
        end else if (test == "params") begin
            $display("filter_r = %.6e", model_pkg::value("filter_r"));
            $display("win_open_eighths = %0d", model_pkg::whole("win_open_eighths"));
            $display("corner = %s", model_pkg::text("corner"));
            $display("ring_f_band_63 = %.6e", model_pkg::indexed("ring_f_band", 63));
        end else
            $fatal(1, "block bench: no case %s", test);
        $finish;
    end

endmodule
