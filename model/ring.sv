// Ring oscillator: band table, fine tuning and the phase integral over the filter trajectory.
`timescale 1ps/1fs

module ring (
    input  logic       running,          // regulator settled
    input  logic [5:0] band,
    input  real        seg_time,         // s, vctrl(t) = a + b s + c exp(-s / tau), s = t - seg_time
    input  real        seg_a,
    input  real        seg_b,
    input  real        seg_c,
    input  real        seg_tau,
    input  int         seg_count,
    input  real        target,           // cycles; the sampled tap edge lies on whole cycles
    input  int         target_count,
    output real        edge_time,        // s, when the phase reached the last target
    output int         edge_count
);

    localparam int  BANDS      = 64;
    localparam int  MAX_POINTS = 64;
    localparam int  MAX_CURVES = 8;
    localparam real MAX_SPAN   = 2.5e-9;    // s, one Gauss interval of the phase integral
    localparam real FLOOR      = 0.02;      // lowest frequency, a share of the band's own
    localparam real GAUSS      = 0.3872983346207417;   // sqrt(3/5) / 2

    // PARAMETERS
    real band_frequency [BANDS];
    int  points;
    real point_v [MAX_POINTS];
    real ratio [BANDS][MAX_POINTS];         // f(v) / f(ring_v_mid), per band
    real slope [BANDS][MAX_POINTS];         // d ratio / dv at each point

    real scale = 1.0;                       // frequency trim, set through retune()

    // STATE
    real phase;                             // cycles at phase_time
    real phase_time;
    int  kick = 0;                          // bumped by align()

    // Local copies of the inputs, so that the phase is always integrated over the
    // trajectory and band that held before a change.
    real        local_time, local_a, local_b, local_c, local_tau;
    logic [5:0] local_band;
    logic       local_running;
    int         seen_segment, seen_target, seen_kick;
    real        goal;
    logic       pending;

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    // TUNING CURVES
    // Each band takes the ratio curve interpolated, by its frequency at ring_v_mid, between
    // the two measured curves on either side of it. Monotone cubic (Fritsch-Carlson)
    // slopes keep f(v) smooth, so the Gauss sums below stay exact to well under 1e-6 cycles.
    task automatic read_parameters();
        int  curves;
        int  order [MAX_CURVES];
        real curve_frequency [MAX_CURVES];
        real curve_ratio [MAX_CURVES][MAX_POINTS];
        real weight;
        real step [MAX_POINTS];
        real span [MAX_POINTS];
        int  low;
        int  high;
        int  swap;

        for (int b = 0; b < BANDS; b++)
            band_frequency[b] = model_pkg::indexed("ring_f_band", b);
        curves = model_pkg::whole("ring_tune_count");
        points = model_pkg::whole("ring_tune_points");
        if (curves < 1 || curves > MAX_CURVES || points < 2 || points > MAX_POINTS)
            $fatal(1, "ring: %0d tuning curves of %0d points are out of range", curves, points);
        for (int i = 0; i < points; i++) begin
            point_v[i] = model_pkg::indexed("ring_tune_v", i);
            if (i > 0 && point_v[i] <= point_v[i-1])
                $fatal(1, "ring: ring_tune_v must ascend");
        end
        for (int j = 0; j < curves; j++) begin
            int curve_band;
            curve_band = model_pkg::whole($sformatf("ring_tune_band_%0d", j));
            if (curve_band < 0 || curve_band >= BANDS)
                $fatal(1, "ring: ring_tune_band_%0d = %0d is not a band", j, curve_band);
            curve_frequency[j] = band_frequency[curve_band];
            for (int i = 0; i < points; i++)
                curve_ratio[j][i] = model_pkg::indexed2("ring_tune_ratio", j, i);
            order[j] = j;
        end

        for (int j = 0; j < curves; j++)
            for (int k = j + 1; k < curves; k++)
                if (curve_frequency[order[k]] < curve_frequency[order[j]]) begin
                    swap     = order[j];
                    order[j] = order[k];
                    order[k] = swap;
                end

        for (int b = 0; b < BANDS; b++) begin
            low  = order[0];
            high = order[0];
            for (int j = 0; j < curves; j++)
                if (curve_frequency[order[j]] <= band_frequency[b])
                    low = order[j];
            high = low;
            for (int j = curves - 1; j >= 0; j--)
                if (curve_frequency[order[j]] >= band_frequency[b])
                    high = order[j];
            if (band_frequency[b] > curve_frequency[order[curves-1]])
                high = order[curves-1];
            if (band_frequency[b] < curve_frequency[order[0]])
                low = order[0];
            weight = (high == low) ? 0.0
                   : (band_frequency[b] - curve_frequency[low]) / (curve_frequency[high] - curve_frequency[low]);
            for (int i = 0; i < points; i++)
                ratio[b][i] = (1.0 - weight) * curve_ratio[low][i] + weight * curve_ratio[high][i];

            for (int i = 0; i < points - 1; i++) begin
                span[i] = point_v[i+1] - point_v[i];
                step[i] = (ratio[b][i+1] - ratio[b][i]) / span[i];
            end
            slope[b][0]        = step[0];
            slope[b][points-1] = step[points-2];
            for (int i = 1; i < points - 1; i++) begin
                if (step[i-1] * step[i] <= 0.0)
                    slope[b][i] = 0.0;
                else
                    slope[b][i] = (3.0 * span[i-1] + 3.0 * span[i])
                                / ((2.0 * span[i] + span[i-1]) / step[i-1] + (span[i] + 2.0 * span[i-1]) / step[i]);
            end
        end
    endtask

    // FREQUENCY
    function automatic real frequency(input logic [5:0] code, input real v);
        real value;
        real u;
        real h;
        int  i;

        if (v <= point_v[0])
            value = ratio[code][0] + slope[code][0] * (v - point_v[0]);
        else if (v >= point_v[points-1])
            value = ratio[code][points-1] + slope[code][points-1] * (v - point_v[points-1]);
        else begin
            i = 0;
            while (v > point_v[i+1])
                i++;
            h = point_v[i+1] - point_v[i];
            u = (v - point_v[i]) / h;
            value = ratio[code][i]   * (2.0*u*u*u - 3.0*u*u + 1.0)
                  + slope[code][i]   * h * (u*u*u - 2.0*u*u + u)
                  + ratio[code][i+1] * (3.0*u*u - 2.0*u*u*u)
                  + slope[code][i+1] * h * (u*u*u - u*u);
        end
        if (value < FLOOR)
            value = FLOOR;
        return scale * band_frequency[code] * value;
    endfunction

    function automatic real vctrl_at(input real t);
        return model_pkg::trajectory(local_a, local_b, local_c, local_tau, t - local_time);
    endfunction

    function automatic real frequency_at(input real t);
        return frequency(local_band, vctrl_at(t));
    endfunction

    // PHASE INTEGRAL
    // Three-point Gauss-Legendre on intervals of at most MAX_SPAN.
    function automatic real advance(input real from, input real to);
        real total;
        real start;
        real width;
        int  count;

        if (!local_running || to <= from)
            return 0.0;
        count = int'($ceil((to - from) / MAX_SPAN));
        if (count < 1)
            count = 1;
        width = (to - from) / count;
        total = 0.0;
        for (int k = 0; k < count; k++) begin
            start = from + k * width;
            total += width * (5.0 / 18.0) * frequency_at(start + width * (0.5 - GAUSS))
                   + width * (8.0 / 18.0) * frequency_at(start + width * 0.5)
                   + width * (5.0 / 18.0) * frequency_at(start + width * (0.5 + GAUSS));
        end
        return total;
    endfunction

    function automatic real phase_at(input real t);
        return (t >= phase_time) ? phase + advance(phase_time, t) : phase - advance(t, phase_time);
    endfunction

    // Newton steps from the present state. Each step integrates only from the last
    // guess, so a crossing costs about one interval of the integral.
    function automatic real crossing_time(input real aim);
        real t;
        real reached;
        real step;

        t       = phase_time;
        reached = phase;
        for (int k = 0; k < 40; k++) begin
            step = (aim - reached) / frequency_at(t);
            if (t + step < phase_time)
                step = phase_time - t;
            reached += (step >= 0.0) ? advance(t, t + step) : -advance(t + step, t);
            t += step;
            if (step < 1e-18 && step > -1e-18)
                break;
        end
        return t;
    endfunction

    // BENCH HOOKS
    // Place the phase so that it reads aim at time at, over the present trajectory.
    // A target asked for before is dropped, and the divider must be restarted.
    task automatic align(input real at, input real aim);
        phase      = phase_at(now());
        phase_time = now();
        phase      = aim - (phase_at(at) - phase);
        pending    = 1'b0;
        kick++;
    endtask

    // Change the frequency trim, as warming or a supply step would, after taking the
    // phase up to now at the old trim.
    task automatic retune(input real new_scale);
        phase      = phase_at(now());
        phase_time = now();
        scale      = new_scale;
        kick++;
    endtask

    // PROCESS
    initial begin
        real due;

        read_parameters();
        phase         = 0.0;
        phase_time    = 0.0;
        edge_time     = 0.0;
        edge_count    = 0;
        local_time    = seg_time;
        local_a       = seg_a;
        local_b       = seg_b;
        local_c       = seg_c;
        local_tau     = (seg_tau > 0.0) ? seg_tau : 1.0;
        local_band    = band;
        local_running = running;
        seen_segment  = seg_count;
        seen_target   = target_count;
        seen_kick     = kick;
        goal          = target;
        pending       = 1'b0;

        forever begin
            due = (pending && local_running) ? crossing_time(goal) : 0.0;

            // A branch that loses the race is left to run out, because disable fork
            // costs Verilator a walk over every process it has ever forked.
            if (!(seg_count != seen_segment || target_count != seen_target || kick != seen_kick
                  || band !== local_band || running !== local_running)) begin
                if (pending && local_running)
                    fork
                        #(model_pkg::delay_ps(due - now()));
                        wait (seg_count != seen_segment || target_count != seen_target || kick != seen_kick
                              || band !== local_band || running !== local_running);
                    join_any
                else
                    wait (seg_count != seen_segment || target_count != seen_target || kick != seen_kick
                          || band !== local_band || running !== local_running);
            end

            if (pending && local_running && now() >= due - model_pkg::TIME_TOL) begin
                phase      = goal;
                phase_time = due;
                pending    = 1'b0;
                edge_time  = due;
                edge_count = edge_count + 1;
            end

            phase      = phase_at(now());
            phase_time = now();

            if (seg_count != seen_segment) begin
                seen_segment = seg_count;
                local_time   = seg_time;
                local_a      = seg_a;
                local_b      = seg_b;
                local_c      = seg_c;
                local_tau    = (seg_tau > 0.0) ? seg_tau : 1.0;
            end
            if (target_count != seen_target) begin
                seen_target = target_count;
                goal        = target;
                pending     = 1'b1;
            end
            seen_kick     = kick;
            local_band    = band;
            local_running = running;
        end
    end

endmodule
