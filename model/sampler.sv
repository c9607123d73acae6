// Sampler: held voltage and pulse charge from the measured curves, pulsing only inside the window.
`timescale 1ps/1fs

module sampler (
    input  logic smp,                    // DTC out
    input  real  smp_time,               // s, exact time of the DTC edge
    input  logic win,
    input  logic en,
    input  logic ready,                  // bias settled
    input  real  tap_time,               // s, sampled ring edge
    input  int   tap_cycle,              // division cycle of tap_time
    input  int   cycle,                  // division cycle in progress
    output real  held,                   // V, held_p - held_n
    output int   held_count,
    output real  packet_charge,          // C into vctrl
    output int   packet_count,
    output real  error,                  // s, DTC edge minus sampled ring edge, positive late
    output int   error_count,
    output logic hit
);

    localparam int  MAX_POINTS  = 256;
    localparam real HIT_DELAY   = 0.2e-9;   // s, capture flop and its buffer

    // PARAMETERS
    int  points;
    real pulse_delay;                    // s, DTC edge to the middle of the charge pulse
    real offset [MAX_POINTS];            // s, ascending over the whole window
    real charge [MAX_POINTS];            // C
    real voltage [MAX_POINTS];           // V

    // STATE
    logic pending;
    logic paired;                        // a DTC edge fell inside the present window
    logic late;                          // the last window closed with no DTC edge inside it
    real  dtc_time;
    int   dtc_cycle;

    // CURVES
    // Linear between the measured points and flat beyond the ends.
    function automatic real curve(input real x, input logic want_charge);
        int  i;
        real u;

        if (x <= offset[0])
            return want_charge ? charge[0] : voltage[0];
        if (x >= offset[points-1])
            return want_charge ? charge[points-1] : voltage[points-1];
        i = 0;
        while (x > offset[i+1])
            i++;
        u = (x - offset[i]) / (offset[i+1] - offset[i]);
        return want_charge ? charge[i] + u * (charge[i+1] - charge[i])
                           : voltage[i] + u * (voltage[i+1] - voltage[i]);
    endfunction

    // The pulse waits for the hold, the comparator and the transconductor to settle, so
    // its charge reaches the filter a fixed time after the DTC edge, measured per corner.
    // The pulse is far shorter than R C2, and lands there as one packet.
    task automatic complete();
        real now;
        real charge_now;

        now        = $realtime * 1e-12;
        error      = dtc_time - tap_time;
        held       = curve(error, 1'b0);
        charge_now = curve(error, 1'b1);
        packet_charge <= #(model_pkg::delay_ps(dtc_time + pulse_delay - now)) charge_now;
        packet_count  <= #(model_pkg::delay_ps(dtc_time + pulse_delay - now)) packet_count + 1;
        held_count  = held_count + 1;
        error_count = error_count + 1;
        pending     = 1'b0;
    endtask

    initial begin
        pulse_delay = model_pkg::value("pulse_delay");
        if (pulse_delay <= 0.0 || pulse_delay >= 0.5 * model_pkg::value("t_ref"))
            $fatal(1, "sampler: pulse_delay = %g s is outside half a reference period", pulse_delay);
        points = model_pkg::whole("smp_points");
        if (points < 2 || points > MAX_POINTS)
            $fatal(1, "sampler: smp_points = %0d is out of range", points);
        for (int i = 0; i < points; i++) begin
            offset[i]  = model_pkg::indexed("smp_offset", i);
            charge[i]  = model_pkg::indexed("smp_charge", i);
            voltage[i] = model_pkg::indexed("smp_held", i);
            if (i > 0 && offset[i] <= offset[i-1])
                $fatal(1, "sampler: smp_offset must ascend");
        end
        held          = 0.0;
        held_count    = 0;
        packet_charge = 0.0;
        packet_count  = 0;
        error         = 0.0;
        error_count   = 0;
        hit           = 1'b0;
        pending       = 1'b0;
        paired        = 1'b0;
        late          = 1'b0;
    end

    // DTC EDGE
    always @(posedge smp) begin
        hit = 1'b0;
        if (!(en && ready)) begin
            pending    = 1'b0;
            held       = 0.0;
            held_count = held_count + 1;
        end else if (win) begin
            paired    = 1'b1;
            late      = 1'b0;
            pending   = 1'b1;
            dtc_time  = smp_time;
            dtc_cycle = cycle;
            hit <= #(model_pkg::delay_ps(smp_time + HIT_DELAY - $realtime * 1e-12)) 1'b1;
            if (tap_cycle == dtc_cycle)
                complete();
        end else begin
            // Outside the window no pulse reaches the filter. The tap ramp still runs
            // from a ring edge inside the window, so the held difference keeps the side
            // of the error, and it is held at the end of the curve on that side.
            pending    = 1'b0;
            held       = late ? voltage[points-1] : voltage[0];
            held_count = held_count + 1;
            late       = 1'b0;
        end
    end

    // SAMPLED RING EDGE
    // An early DTC edge waits here for the ring edge of its own window.
    always @(tap_cycle)
        if (pending && tap_cycle == dtc_cycle)
            complete();

    always @(negedge win) begin
        late   = !paired;
        paired = 1'b0;
    end

endmodule
