// Loop filter: R in series with C1, C2 across, from vctrl to ground, with the preset to vmid.
`timescale 1ps/1fs

module filter (
    input  logic preset,
    input  real  vmid,
    input  real  pump_current,           // A into vctrl, helper
    input  real  packet_charge,          // C into vctrl, sampler pulse
    input  int   packet_count,
    output real  seg_time,               // s, vctrl(t) = a + b s + c exp(-s / tau), s = t - seg_time
    output real  seg_a,
    output real  seg_b,
    output real  seg_c,
    output real  seg_tau,
    output int   seg_count,
    output real  vctrl,                  // V at seg_time
    output real  vc1                     // V on C1 at seg_time
);

    // PARAMETERS
    real r;
    real c1;
    real c2;                             // C2 and the blocks' load on vctrl
    real tau;                            // R C1 C2 / (C1 + C2)

    // STATE
    real current;
    int  seen_packets;

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    // With a constant current I the total charge q = C1 vc1 + C2 vctrl grows as I t,
    // and the difference d = vctrl - vc1 relaxes with tau towards I R C1 / (C1 + C2).
    task automatic settle_to(input real t);
        real span;
        real charge;
        real difference;
        real final_difference;

        span             = t - seg_time;
        final_difference = current * r * c1 / (c1 + c2);
        charge           = c1 * vc1 + c2 * vctrl + current * span;
        difference       = final_difference + (vctrl - vc1 - final_difference) * $exp(-span / tau);
        vctrl            = (charge + c1 * difference) / (c1 + c2);
        vc1              = (charge - c2 * difference) / (c1 + c2);
        seg_time         = t;
    endtask

    task automatic publish();
        real final_difference;

        final_difference = current * r * c1 / (c1 + c2);
        seg_a     = (c1 * vc1 + c2 * vctrl + c1 * final_difference) / (c1 + c2);
        seg_b     = current / (c1 + c2);
        seg_c     = c1 * (vctrl - vc1 - final_difference) / (c1 + c2);
        seg_tau   = tau;
        seg_count = seg_count + 1;
    endtask

    // BENCH HOOK
    task automatic load(input real start_vctrl, input real start_vc1);
        settle_to(now());
        vctrl = start_vctrl;
        vc1   = start_vc1;
        publish();
    endtask

    // PROCESS
    initial begin
        r   = model_pkg::value("filter_r");
        c1  = model_pkg::value("filter_c1");
        c2  = model_pkg::value("filter_c2") + model_pkg::value("vctrl_load_capacitance");
        tau = r * c1 * c2 / (c1 + c2);
        if (r <= 0.0 || c1 <= 0.0 || model_pkg::value("filter_c2") <= 0.0
            || model_pkg::value("vctrl_load_capacitance") < 0.0)
            $fatal(1, "filter: R, C1 and C2 must be positive and the load on vctrl not negative");

        seg_time     = 0.0;
        seg_count    = 0;
        vctrl        = 0.0;
        vc1          = 0.0;
        current      = 0.0;
        seen_packets = packet_count;
        publish();

        forever begin
            wait (packet_count != seen_packets || preset === 1'b1 || pump_current != current);
            settle_to(now());

            // The preset switches tie both plates to vmid and override the pumps.
            if (preset === 1'b1) begin
                vctrl        = vmid;
                vc1          = vmid;
                current      = 0.0;
                seen_packets = packet_count;
                publish();
                wait (preset !== 1'b1 || vmid != vctrl);
                settle_to(now());
                if (preset !== 1'b1)
                    publish();
                continue;
            end

            // A sampler packet lands on C2 alone.
            if (packet_count != seen_packets) begin
                vctrl        = vctrl + packet_charge / c2;
                seen_packets = packet_count;
            end
            current = pump_current;
            publish();
        end
    end

endmodule
