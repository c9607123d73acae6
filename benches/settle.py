import math
import re
import time

import numpy as np

import pllmeas
import replay
import settlemeas
from divider_model import FIRST_RUN, first_count, release_time, state_table
from loopdeck import (BRIDGES, CORNER, DYNAMIC_OUTPUTS, F_VCO, FIRST_EDGE, FRAC, HELD_DELAY, LOGIC_OUTPUTS, ROOT,
                      STARTED, T_REF, T_VCO, VDD, WORK, Core, SimulationFailed, band_levels, build_logic,
                      core_ports, deck_head, launched_codes, log, logic_parameters, model_module, phase_offset,
                      probe, read, reference_source, static_sources, transient)
from ngspipe import PipedRun
from presets import dtc_delay, regulator_ic, regulator_state, shared_presets

# RUN CHOICES
SETTLE_START = 0.05               # of a VCO period, DTC edge late
# The deck's maximum step. Its ring is behavioural and smooth, and at 20 ps against the presets' 14 ps
# the run at ss_cold stopped on the same cycle with the same mean sampled error, for 19% less
# processor time a nanosecond; the first sample moved by 0.25% of a period, the worst by 0.04% and
# the held voltage at the end by 0.84 mV (note on the loop phase's throughput). The presets keep the
# transistor ring's own step.
SETTLE_STEP = 20e-12
# Detector gain (C per second of lateness, detector_gain of model/loop.py), filter R and C1, the
# capacitance on vctrl (C2 and the other blocks' load) and the pulse delay of each corner, from the
# model fits that the transistor bench ran on main at 2d60ee3, with the fit's ring plates started in
# place and the presets' band search at the bias block's vmid. The detector gain is 0.0289, 0.0245
# and 0.0315 fC/ps. The settling bench does not run the fit itself, because the fit alone takes 8
# to 10 minutes a corner on one process. These figures set the model that the run is compared with
# and the split of the static offset; the lock rule reads the simulated errors alone.
MODEL_LOOP = {"tt": (2.889e-5, 24.12e3, 40.03e-12, 1.115e-12, 2.290e-9),
              "ss_cold": (2.450e-5, 26.27e3, 44.91e-12, 1.235e-12, 4.153e-9),
              "ff_hot": (3.148e-5, 22.16e3, 35.40e-12, 0.996e-12, 1.331e-9)}
LOCK_CYCLES = 16
MAX_CYCLES = 38
JUDGE_AFTER = 9e-9                # after each reference edge, before its falling edge moves the code
STATE_FILE = "divider_states.in"
GATE_EDGE = 10e-12                # window gate and divider output bridges
REPLAY_INPUTS = {"ref_clk": "ref_logic", "sign": "sign", "div_clk": "div_logic", "hit": "hit_logic",
                 "edge_lo": "edge_lo", "edge_hi": "edge_hi"}
REPLAY_OUTPUTS = {"m0": "d_m0", "m1": "d_m1", "m2": "d_m2", "c0": "d_c0", "c1": "d_c1", "c2": "d_c2",
                  "c3": "d_c3", "c4": "d_c4", "c5": "d_c5", "c6": "d_c6", "sampler_en": "d_smp_en",
                  "helper_en": "d_help_en"}


def model_loop(oscillator):
    """model/loop.py's linear loop with this corner's detector and filter and this run's own
    oscillator gain at the preset vctrl."""
    if CORNER not in MODEL_LOOP:
        raise SimulationFailed(f"no fitted detector and filter for corner {CORNER}")
    loop_model = model_module("loop")
    gain, r, c1, c2, delay = MODEL_LOOP[CORNER]
    return loop_model, loop_model.Loop(gain, oscillator.slope(oscillator.vctrl), F_VCO, r, c1, c2, T_REF,
                                       delay)


def settle_run(start_error):
    oscillator, fit, gain, lsb = shared_presets(processes=3)
    presets_minutes = (time.monotonic() - STARTED) / 60
    log(f"presets took {presets_minutes:.2f} min")
    core = Core()
    ring = core.ring_nets()
    sampler = core.nets("sampler")
    divider = core.nets("divider")
    ldo = core.nets("ldo")
    helper = core.find("helper")
    filt = core.find("filter")
    vctrl_net = core.nets("filter")["vctrl"]
    refd = core.nets("dtc")["out"]

    # TIMING
    parameters = logic_parameters(oscillator.band, gain)
    launches = launched_codes(parameters, 2)
    first = FIRST_EDGE + T_REF
    target = first + dtc_delay(fit, launches[0][1]) - start_error * T_VCO
    tap = phase_offset(core, sampler["tap_p"])
    phase0 = (tap - F_VCO * target) % 1.0
    ckp, ckn = phase_offset(core, divider["ckp"]), phase_offset(core, divider["ckn"])
    opening = (math.floor(F_VCO * target + phase0 - ckp) + ckp - phase0) / F_VCO
    if opening + fit.open_delay > target:
        opening -= T_VCO
    release = release_time(F_VCO, phase0, ckn)
    count = first_count(F_VCO, opening - T_VCO / 2, phase0, ckn, since=release)
    stop = first + MAX_CYCLES * T_REF + JUDGE_AFTER
    log(f"settling run: at most {MAX_CYCLES} cycles, start {start_error:+.3f} of a period, "
        f"window armed on ckn edge {count} after the divider's reset at {release * 1e12:.0f} ps")

    # BEHAVIOURAL BLOCKS
    rise = 0.693 / math.sin(math.pi * fit.rise / T_VCO)
    fall = 0.693 / math.sin(math.pi * fit.fall / T_VCO)
    x = oscillator.vctrl
    f0 = oscillator.frequency(x)
    slope = oscillator.slope(x) / f0
    curve = oscillator.fit[2] * (1 + oscillator.load_shift) / f0
    edge = fit.win_rise / 0.6
    # The gate follows ckp through a bridge and a flop, and lands up to a step late. It must be up
    # before the window starts to open.
    gate_up = 3e-12 + SETTLE_STEP + GATE_EDGE
    if fit.open_delay - edge / 2 < gate_up:
        raise SimulationFailed(f"the window starts to open {(fit.open_delay - edge / 2) * 1e12:.0f} ps after ckp, "
                               f"before its gate is up")
    (WORK / STATE_FILE).write_text(state_table(count))
    vvp = build_logic("loop_progress", "loop_progress", [ROOT / "benches" / "cosim" / "loop_logic.v",
                                                         ROOT / "benches" / "behavioural" / "loop_progress.v"],
                      parameters)

    # DECK
    # The regulator stays, because the edge flags take their thresholds from vreg. A steady sink
    # stands for the ring and the output buffers that it no longer feeds.
    extra = [vctrl_net] + ring + [divider["win"]]
    additions = [f"iring {ldo['vreg']} 0 {oscillator.current:.5e}"]
    meters = [("sampler", "iout", "vmeter_smp"), ("helper", "icp", "vmeter_help"), ("vflags", "vctrl", "vmeter_flags")]
    subckt = core.derived("pll_core_settle", {"ring", "divider", "outbuf"}, extra, additions, meters)
    # The buffer from the divider's output to the logic goes too, because the behavioural divider
    # feeds the logic directly.
    subckt = [line for line in subckt if not (line[0].lower() == "x" and line.split()[1] == divider["out"])]
    lines = deck_head("settling run, oscillator and divider behavioural") + subckt
    lines += [f".include {ROOT / 'benches' / 'behavioural' / 'ring_model.sp'}"]
    ports = ["0" if re.fullmatch(r"out\d", port) else port for port in core_ports(core, extra)]
    lines += ["xcore " + " ".join(ports) + " pll_core_settle"]
    lines += [f"xring {vctrl_net} " + " ".join(ring) + f" phase ring_model fmid={f0:.6e} vmid={x:.5f} "
              f"slope={slope:.6e} curve={curve:.6e} phase0={phase0:.6f} vlow={fit.vlow:.4f} vhigh={fit.vhigh:.4f} "
              f"rise={rise:.4f} fall={fall:.4f}",
              f"xwindow phase window_gate {divider['win']} window_model fmid={f0:.6e} phase0={phase0:.6f} "
              f"offset={ckp:.4f} open={fit.open_delay:.4e} close={fit.close_delay:.4e} edge={edge:.4e} vhigh={VDD}"]
    edges = [FIRST_EDGE + k * T_REF for k in range(MAX_CYCLES + 2)]
    lines += reference_source(edges)
    lines += static_sources(core, {**band_levels(oscillator.band), "bias_en": 1, "ldo_en": 1}, skip=DYNAMIC_OUTPUTS)
    middle = (fit.vlow + fit.vhigh) / 2
    logic_outputs = " ".join(f"g_{name}" for name in LOGIC_OUTPUTS)
    # ngspice lowercases the model line, so the logic is named relative to the run folder.
    lines += BRIDGES + [
        f".model ring_in adc_bridge(in_low={middle:.4f} in_high={middle:.4f} rise_delay=1p fall_delay=1p)",
        f".model gate_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={GATE_EDGE:.0e} t_fall={GATE_EDGE:.0e})",
        f".model level_out dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise={GATE_EDGE:.0e} "
        f"t_fall={GATE_EDGE:.0e})",
        f'.model divider_count d_state(clk_delay=1p reset_delay=1p state_file="{STATE_FILE}" '
        f"reset_state={FIRST_RUN + count})",
        ".model arming d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model low d_pulldown",
        f'.model logic d_cosim simulation="ivlng" delay=1p sim_args=["{vvp.name}"]',
        "alow g_low low",
        # The divider is held in reset until ckn is first low, because the operating point can
        # pass it an edge when ckn starts high.
        f"vdivreset divider_reset 0 pwl(0 {VDD} {release:.4e} {VDD} {release + 10e-12:.4e} 0)",
        "abreset [divider_reset] [g_reset] bridge_in",
        f"abring [{divider['ckp']} {divider['ckn']}] [g_ckp g_ckn] ring_in",
        "adivider [g_m0 g_m1 g_m2] g_ckn g_reset [g_armed g_divout] divider_count",
        "aopened g_armed g_ckp g_low g_reset g_opened g_opened_n arming",
        "abgate [g_opened] [window_gate] gate_out",
        "abdiv [g_divout] [div_logic] level_out",
        "abin [ref_logic sign hit_logic edge_lo edge_hi] [g_ref g_sign g_hit g_lo g_hi] bridge_in",
        f"alogic [g_ref g_sign g_divout g_hit g_lo g_hi] [{logic_outputs}] logic",
        "about [" + " ".join(f"g_{name}" for name in DYNAMIC_OUTPUTS) + "] ["
        + " ".join(f"d_{name}" for name in DYNAMIC_OUTPUTS) + "] bridge_out"]
    lines += [f".ic v({vctrl_net})={oscillator.vctrl:.5f} v(xcore.{filt}.zero)={oscillator.vctrl:.5f}"]
    lines += regulator_ic(regulator_state([oscillator.current])[0], "xcore.", core.find("ldo"))
    probes = [probe(core, extra, net) for net in (refd, sampler["tap_p"], sampler["tap_n"], divider["win"],
                                                  sampler["held_p"], sampler["held_n"], vctrl_net)]
    probes += [f"v(xcore.{helper}.up)", f"v(xcore.{helper}.dn)", "v(d_m0)", "v(d_m1)", "v(d_m2)", "i(vdd)",
               "i(v.xcore.vmeter_smp)", "i(v.xcore.vmeter_help)", f"v(xcore.{filt}.zero)", "i(v.xcore.vmeter_flags)",
               f"v({divider['ckp']})"]
    replayed = [f"v({net})" for net in list(REPLAY_INPUTS.values()) + list(REPLAY_OUTPUTS.values())]
    probes += [name for name in replayed if name not in probes]
    lines += transient(stop, SETTLE_STEP) + [".save " + " ".join(probes)]

    # RUN
    # The transient stops after each reference edge once enough cycles are in for the rule, and
    # ends at the first span that meets it.
    run = PipedRun("settle", lines)
    judged = probes[:12]
    cycle = LOCK_CYCLES
    run.command(f"stop when time > {first + cycle * T_REF + JUDGE_AFTER:.6e}", "run",
                "set wr_singlescale", "set wr_vecnames")
    while True:
        run.command(f"wrdata judge.txt {' '.join(judged)}")
        data = read("judge", judged)
        if data["time"][-1] < min(first + cycle * T_REF + JUDGE_AFTER, stop) - 1e-12:
            raise SimulationFailed(f"settle: the transient ended at {data['time'][-1] * 1e9:.3f} ns, short of "
                                   f"cycle {cycle}")
        end = judge(data, judged, first)
        if end is not None or cycle >= MAX_CYCLES:
            break
        cycle += 1
        run.command("delete all", f"stop when time > {first + cycle * T_REF + JUDGE_AFTER:.6e}", "resume")
    run.command(f"wrdata settle.txt {' '.join(probes)}")
    cost, depths = run.finish()
    data = read("settle", probes)
    simulated = float(data["time"][-1])
    log(f"settling run stopped at {simulated * 1e9:.1f} ns, {'at the first span that meets the rule' if end else 'without lock'}")

    # REPLAY
    # The logic alone in Icarus, on the inputs at the run's accepted time points, must give the
    # codes, moduli and enables that the run applied, or the run does not count.
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "loop_logic.v",
                                                     ROOT / "benches" / "behavioural" / "loop_progress.v"]
    replayed = replay.check(WORK, "replay", "loop_progress", sources, parameters, data["time"],
                            {port: data[f"v({net})"] for port, net in REPLAY_INPUTS.items()},
                            {port: data[f"v({net})"] for port, net in REPLAY_OUTPUTS.items()}, VDD)
    log(f"replay: {replayed.differences} differences at {replayed.compared} instants, {len(depths)} time reversals")
    if replayed.differences:
        print(f"cosim_reversals = {len(depths)}\nreplay_differences = {replayed.differences}", flush=True)
        raise SimulationFailed(f"the replayed logic differs from the run: {replayed.first}")

    figures = analyse_settle(data, probes, oscillator, fit, gain, lsb, first)
    figures.update({
        "replay_differences": replayed.differences,
        "replay_instants": replayed.compared,
        "presets_minutes": presets_minutes,
        "deck_seconds_per_ns": 60 * cost.cpu_minutes / (simulated * 1e9),
        "deck_minutes": cost.minutes,
        "simulated_ns": simulated * 1e9,
        "cosim_reversals": len(depths),
        "cosim_reversal_deepest_ps": 1e12 * max(depths, default=0.0),
    })
    return figures


def judge(data, probes, first):
    """Number of DTC edges up to the end of the first span that meets the settling rule, or None."""
    t = data["time"]
    dtc = pllmeas.crossings(t, data[probes[0]], VDD / 2)
    dtc = dtc[dtc > first - 1e-9]
    if dtc.size < LOCK_CYCLES + 1:
        return None
    tap = pllmeas.crossings(t, data[probes[1]] - data[probes[2]], 0.0)
    errors = pllmeas.sampled_errors(dtc, tap, T_VCO)
    windows = pllmeas.pair_windows(pllmeas.crossings(t, data[probes[3]], VDD / 2),
                                   pllmeas.crossings(t, data[probes[3]], VDD / 2, rising=False))
    moduli = pllmeas.modulus_at(data, probes[9:12], dtc, VDD)
    helper = pllmeas.helper_activity(data, probes[7], probes[8], dtc, VDD)
    end = settlemeas.lock_end(dtc, tap, windows, moduli, helper, errors, F_VCO, LOCK_CYCLES)
    log(f"settling run: {dtc.size - 1} cycles, the rule " + (f"holds over cycles {end - 1 - LOCK_CYCLES} to {end - 1}"
                                                              if end else "does not hold yet"))
    return end


def analyse_settle(data, probes, oscillator, fit, gain, lsb, first):
    t = data["time"]
    dtc = pllmeas.crossings(t, data[probes[0]], VDD / 2)
    dtc = dtc[dtc > first - 1e-9]
    tap = pllmeas.crossings(t, data[probes[1]] - data[probes[2]], 0.0)
    errors = pllmeas.sampled_errors(dtc, tap, T_VCO)
    win_rise = pllmeas.crossings(t, data[probes[3]], VDD / 2)
    win_fall = pllmeas.crossings(t, data[probes[3]], VDD / 2, rising=False)
    windows = pllmeas.pair_windows(win_rise, win_fall)
    moduli = pllmeas.modulus_at(data, probes[9:12], dtc, VDD)
    helper = pllmeas.helper_activity(data, probes[7], probes[8], dtc, VDD)
    held = np.interp(dtc + HELD_DELAY, t, data[probes[4]] - data[probes[5]])
    result = pllmeas.settled_lock(dtc, tap, windows, moduli, helper, errors, F_VCO, LOCK_CYCLES)
    end = settlemeas.lock_end(dtc, tap, windows, moduli, helper, errors, F_VCO, LOCK_CYCLES)
    for reason in result.reasons:
        log(f"lock rule: {reason}")
    zero, held_slope = pllmeas.detector_zero(errors, held)
    ckp = pllmeas.crossings(t, data[probes[17]], (fit.vlow + fit.vhigh) / 2)
    ckp_fall = pllmeas.crossings(t, data[probes[17]], (fit.vlow + fit.vhigh) / 2, rising=False)
    open_delay, close_delay = settlemeas.window_delays(ckp, ckp_fall, win_rise, win_fall)

    # CHARGE PER CYCLE
    # Each cycle runs from just before its DTC edge to just before the next. The sampler's whole
    # cycle counts, because its make-before-break steering moves charge between the pulse and
    # the rest of the cycle.
    starts = dtc[:-1] - 0.5e-9
    pulse = np.array([pllmeas.charge(t, data[probes[13]], start, start + T_REF) for start in starts])
    helper_charge = np.array([pllmeas.charge(t, data[probes[14]], start, start + T_REF) for start in starts])
    flags_charge = np.array([pllmeas.charge(t, data[probes[16]], start, start + T_REF) for start in starts])
    charge_slope, charge_intercept = np.polyfit(errors[:-1], pulse, 1)
    charge_zero = -charge_intercept / charge_slope
    settled = slice(-LOCK_CYCLES // 2, None)

    # STATIC OFFSET
    # In lock every cycle's charge into the filter sums to the change of its stored charge. The
    # sampler's share is its slope times the error from its charge zero, so the offset from the
    # detector's zero splits into the charge zero, the other currents and the loop's own drift.
    # The unmetered rest is the preset switches and every other leak onto the two filter nodes.
    _, _, c1, c2, _ = MODEL_LOOP[CORNER]
    span = starts[settled]
    stored = (c1 * np.diff(np.interp(span[[0, -1]], t, data[probes[15]]))[0]
              + c2 * np.diff(np.interp(span[[0, -1]], t, data[probes[6]]))[0]) / (span.size - 1)
    metered = float(np.mean(pulse[settled] + helper_charge[settled] + flags_charge[settled]))
    unmetered = stored - metered
    leak = float(np.mean(helper_charge[settled] + flags_charge[settled])) + unmetered

    # MODEL
    # The model starts from the run's first sampled error, with the filter at rest as in the run.
    # The DTC's quantization moves the sampled error by up to a step from cycle to cycle, and the
    # model has none, so the distance is also given net of it. The first sampled edge takes the
    # first code that the logic launches, whose residue is 0.
    loop_model, loop = model_loop(oscillator)
    model = settlemeas.model_errors(loop_model, loop, errors[0], errors.size)
    distance, distance_rms = settlemeas.model_distance(errors, model)
    codes = sum((np.interp(dtc, t, data[f"v(d_c{bit})"]) > VDD / 2).astype(int) << bit for bit in range(7))
    residues = (np.arange(dtc.size) * FRAC % 65536) / 65536.0
    quantization = settlemeas.dtc_quantization(codes, residues, [dtc_delay(fit, code) for code in codes],
                                               dtc_delay(fit, 0), T_VCO)
    net = errors - quantization
    net_model = settlemeas.model_errors(loop_model, loop, net[0], net.size)
    net_distance, net_distance_rms = settlemeas.model_distance(net, net_model)
    np.savetxt(WORK / "model_errors.txt", np.column_stack((dtc - dtc[0], errors, model, codes, quantization, net_model)),
               header="time_s run_error model_error code dtc_quantization model_error_net (shares of the period)")

    figures = {
        "locked": int(result.locked),
        "cycles": dtc.size - 1,
        "static_offset_pct": 100 * (result.mean_error - zero),
        "offset_from_charge_zero_pct": 100 * (charge_zero - zero),
        "offset_from_leakage_pct": -100 * leak / charge_slope,
        "offset_from_drift_pct": 100 * stored / charge_slope,
        "sampled_error_mean_pct": 100 * result.mean_error,
        "static_offset_abs_pct": 100 * abs(result.mean_error),
        "worst_error_pct": 100 * result.worst_error,
        "drift_pct": 100 * result.drift,
        "frequency_ppm": result.frequency_ppm,
        "start_error_pct": 100 * errors[0],
        "window_misses": result.window_misses,
        "count_misses": result.count_misses,
        "helper_cycles": result.helper_cycles,
        "model_distance_pct": 100 * distance,
        "model_distance_rms_pct": 100 * distance_rms,
        "model_distance_net_pct": 100 * net_distance,
        "model_distance_net_rms_pct": 100 * net_distance_rms,
        "dtc_quantization_pct": 100 * float(np.max(np.abs(quantization))),
        "detector_zero_pct": 100 * zero,
        "settled_held_mv": 1e3 * float(np.mean(held[-LOCK_CYCLES // 2 - 1:-1])),
        "charge_zero_pct": 100 * charge_zero,
        "charge_gain_fc_per_pct": 1e15 * charge_slope / 100,
        "settled_sampler_fc": 1e15 * float(np.mean(pulse[settled])),
        "helper_leak_fc": 1e15 * float(np.mean(helper_charge[settled])),
        "flags_charge_fc": 1e15 * float(np.mean(flags_charge[settled])),
        "unmetered_charge_fc": 1e15 * unmetered,
        "stored_charge_fc": 1e15 * stored,
        "held_slope_mv_per_pct": 10 * held_slope,
        "band": oscillator.band,
        "vctrl_preset_v": oscillator.vctrl,
        "vctrl_end_v": float(data[probes[6]][-1]),
        "load_shift_ppm": 1e6 * oscillator.load_shift,
        "gain_word": gain / 65536,
        "dtc_lsb_ps": lsb * 1e12,
        "window_open_delay_ps": open_delay * 1e12,
        "window_close_delay_ps": close_delay * 1e12,
        "fit_open_delay_ps": fit.open_delay * 1e12,
        "fit_close_delay_ps": fit.close_delay * 1e12,
    }
    if end is not None:
        figures["settle_ns"] = (dtc[end - 1] - dtc[0]) * 1e9
    np.savez(WORK / "settle.npz", time=t, vctrl=data[probes[6]], dtc=dtc, errors=errors, held=held, model=model)
    return figures
