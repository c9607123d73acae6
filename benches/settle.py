import math
import re

import numpy as np

import pllmeas
from loopdeck import (BRIDGES, CORNER, DYNAMIC_OUTPUTS, F_VCO, FIRST_EDGE, HELD_DELAY, LOGIC_OUTPUTS, ROOT,
                      T_REF, T_VCO, VDD, WORK, Core, SimulationFailed, band_levels, build_logic, control,
                      core_ports, deck_head, launched_codes, log, logic_inputs, logic_parameters,
                      model_module, ngspice, phase_offset, probe, read, reference_source, static_sources,
                      transient)
from presets import dtc_delay, presets, regulator_ic, regulator_state

# RUN CHOICES
SETTLE_START = 0.05               # of a VCO period, DTC edge late
# Detector gain (C per second of lateness) and filter R, C1, C2 of each corner, as model/fit.py
# measured them for the model bench (detector 0.0231, 0.0215 and 0.0313 fC/ps; R is the fit of
# the 20 kOhm filter scaled by 24/20 for the longer resistor of the 24 kOhm one). The
# settling bench does not run the fit itself, because the fit alone takes 11 to 12 processor
# minutes a corner. These figures set the settling run's length (half again the model's settling
# time) and the split of the static offset; the lock rule reads the simulated errors alone.
MODEL_LOOP = {"tt": (2.31e-5, 24.02e3, 40.03e-12, 0.995e-12),
              "ss_cold": (2.15e-5, 26.17e3, 44.91e-12, 1.117e-12),
              "ff_hot": (3.13e-5, 22.08e3, 35.40e-12, 0.879e-12)}
CHECK_CYCLES = 32


def model_settling(oscillator, start_error):
    """Settling time from model/loop.py's linear loop with this run's own oscillator gain, under the
    lock rule of the settling run."""
    if CORNER not in MODEL_LOOP:
        raise SimulationFailed(f"no fitted detector and filter for corner {CORNER}")
    loop_model = model_module("loop")
    gain, r, c1, c2 = MODEL_LOOP[CORNER]
    model = loop_model.Loop(gain, oscillator.slope(oscillator.vctrl), F_VCO, r, c1, c2, T_REF)
    errors = loop_model.simulate(model, 4000, error=start_error * T_VCO) / T_VCO
    for end in range(CHECK_CYCLES, errors.size + 1):
        span = errors[end - CHECK_CYCLES:end]
        drift = span[-CHECK_CYCLES // 2:].mean() - span[:CHECK_CYCLES // 2].mean()
        if np.all(np.abs(span) <= 0.05) and abs(drift) <= 0.005:
            log(f"model/loop.py settles a {start_error:+.3f} start in {end} cycles with "
                f"{oscillator.slope(oscillator.vctrl) / 1e6:.1f} MHz/V")
            return end * T_REF, "model"
    raise SimulationFailed("the linear model does not settle in 4000 cycles")


def settle_run(start_error):
    oscillator, fit, gain, lsb = presets()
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
    arming = opening - T_VCO / 2
    count = int(math.floor(F_VCO * arming + phase0 - ckn + 1e-6)) - int(math.floor(phase0 - ckn)) 
    duration, source = model_settling(oscillator, start_error)
    cycles = int(math.ceil(1.5 * duration / T_REF))
    stop = first + cycles * T_REF + 3e-9
    log(f"settling run: {cycles} cycles ({source} {duration * 1e9:.0f} ns plus half again), "
        f"start {start_error:+.3f} of a period, window armed on ckn edge {count}")

    # BEHAVIOURAL BLOCKS
    rise = 0.693 / math.sin(math.pi * fit.rise / T_VCO)
    fall = 0.693 / math.sin(math.pi * fit.fall / T_VCO)
    x = oscillator.vctrl
    f0 = oscillator.frequency(x)
    slope = oscillator.slope(x) / f0
    curve = oscillator.fit[2] * (1 + oscillator.load_shift) / f0
    dac_rise = fit.win_rise / 0.6
    latency = 2e-12 + dac_rise / 2
    settle_parameters = {**parameters, "FIRST": count,
                         "OPEN_DELAY": max(1, round((fit.open_delay - latency) * 1e12)),
                         "CLOSE_DELAY": max(1, round((fit.close_delay - latency) * 1e12))}
    vvp = build_logic("settle_logic", "settle_logic", [ROOT / "benches" / "cosim" / "loop_logic.v",
                                                       ROOT / "benches" / "behavioural" / "settle_logic.v"],
                      settle_parameters)

    # The regulator stays, because the edge flags take their thresholds from vreg. A steady sink
    # stands for the ring and the output buffers that it no longer feeds.
    extra = [vctrl_net] + ring + [divider["win"], divider["out"]]
    additions = [f"iring {ldo['vreg']} 0 {oscillator.current:.5e}"]
    lines = deck_head("settling run, oscillator and divider behavioural")
    meters = [("sampler", "iout", "vmeter_smp"), ("helper", "icp", "vmeter_help"), ("vflags", "vctrl", "vmeter_flags")]
    lines += core.derived("pll_core_settle", {"ring", "divider", "outbuf"}, extra, additions, meters)
    lines += [f".include {ROOT / 'benches' / 'behavioural' / 'ring_model.sp'}"]
    # The output buffers are left out with the ring, so their outputs are tied to ground.
    ports = ["0" if re.fullmatch(r"out\d", port) else port for port in core_ports(core, extra)]
    lines += ["xcore " + " ".join(ports) + " pll_core_settle"]
    lines += [f"xring {vctrl_net} " + " ".join(ring) + f" ring_model fmid={f0:.6e} vmid={x:.5f} slope={slope:.6e} "
              f"curve={curve:.6e} phase0={phase0:.6f} vlow={fit.vlow:.4f} vhigh={fit.vhigh:.4f} rise={rise:.4f} fall={fall:.4f}"]
    edges = [FIRST_EDGE + k * T_REF for k in range(cycles + 2)]
    lines += reference_source(edges)
    lines += static_sources(core, {**band_levels(oscillator.band), "bias_en": 1, "ldo_en": 1}, skip=DYNAMIC_OUTPUTS)
    middle = (fit.vlow + fit.vhigh) / 2
    lines += BRIDGES + [
        f".model ring_in adc_bridge(in_low={middle:.4f} in_high={middle:.4f} rise_delay=1p fall_delay=1p)",
        f".model window_out dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise={dac_rise:.3e} t_fall={dac_rise:.3e})",
        f'.model logic d_cosim simulation="ivlng" delay=1p sim_args=["{vvp}"]',
        "abin [ref_logic sign " + " ".join(logic_inputs(core)[1:]) + "] [g_ref g_sign g_hit g_lo g_hi] bridge_in",
        f"abring [{divider['ckp']} {divider['ckn']}] [g_ckp g_ckn] ring_in",
        "alogic [g_ref g_sign g_ckp g_ckn g_hit g_lo g_hi] [" + " ".join(f"g_{name}" for name in LOGIC_OUTPUTS)
        + " g_win g_divout] logic",
        "about [" + " ".join(f"g_{name}" for name in DYNAMIC_OUTPUTS) + "] [" + " ".join(f"d_{name}" for name in DYNAMIC_OUTPUTS) + "] bridge_out",
        f"abwin [g_win g_divout] [{divider['win']} {divider['out']}] window_out"]
    lines += [f".ic v({vctrl_net})={oscillator.vctrl:.5f} v(xcore.{filt}.zero)={oscillator.vctrl:.5f}"]
    lines += regulator_ic(regulator_state([oscillator.current])[0], "xcore.", core.find("ldo"))
    probes = [probe(core, extra, net) for net in (refd, sampler["tap_p"], sampler["tap_n"], divider["win"],
                                                  sampler["held_p"], sampler["held_n"], vctrl_net)]
    probes += [f"v(xcore.{helper}.up)", f"v(xcore.{helper}.dn)", "v(d_m0)", "v(d_m1)", "v(d_m2)", "i(vdd)",
               "i(v.xcore.vmeter_smp)", "i(v.xcore.vmeter_help)", f"v(xcore.{filt}.zero)", "i(v.xcore.vmeter_flags)"]
    lines += transient(stop) + [".save " + " ".join(probes)] + control("settle", probes)
    ngspice("settle", lines, progress=True)
    data = read("settle", probes)
    return analyse_settle(data, probes, oscillator, fit, gain, lsb, start_error, first, source, duration)


def analyse_settle(data, probes, oscillator, fit, gain, lsb, start_error, first, source, duration):
    t = data["time"]
    dtc = pllmeas.crossings(t, data[probes[0]], VDD / 2)
    dtc = dtc[dtc > first - 1e-9]
    tap = pllmeas.crossings(t, data[probes[1]] - data[probes[2]], 0.0)
    errors = pllmeas.sampled_errors(dtc, tap, T_VCO)
    windows = pllmeas.pair_windows(pllmeas.crossings(t, data[probes[3]], VDD / 2),
                                   pllmeas.crossings(t, data[probes[3]], VDD / 2, rising=False))
    moduli = pllmeas.modulus_at(data, probes[9:12], dtc, VDD)
    helper = pllmeas.helper_activity(data, probes[7], probes[8], dtc, VDD)
    held = np.interp(dtc + HELD_DELAY, t, data[probes[4]] - data[probes[5]])
    result = pllmeas.settled_lock(dtc, tap, windows, moduli, helper, errors, F_VCO, CHECK_CYCLES)
    settle = None
    for end in range(CHECK_CYCLES + 1, dtc.size + 1):
        if pllmeas.settled_lock(dtc[:end], tap, windows, moduli[:end], helper[:end - 1], errors[:end],
                                F_VCO, CHECK_CYCLES).locked:
            settle = dtc[end - 1] - dtc[0]
            break
    for reason in result.reasons:
        log(f"lock rule: {reason}")
    zero, held_slope = pllmeas.detector_zero(errors, held)
    last = slice(-CHECK_CYCLES // 2 - 1, -1)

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
    settled = slice(-CHECK_CYCLES // 2, None)

    # STATIC OFFSET
    # In lock every cycle's charge into the filter sums to the change of its stored charge. The
    # sampler's share is its slope times the error from its charge zero, so the offset from the
    # detector's zero splits into the charge zero, the other currents and the loop's own drift.
    # The unmetered rest is the preset switches and every other leak onto the two filter nodes.
    _, _, c1, c2 = MODEL_LOOP[CORNER]
    span = starts[settled]
    stored = (c1 * np.diff(np.interp(span[[0, -1]], t, data[probes[15]]))[0]
              + c2 * np.diff(np.interp(span[[0, -1]], t, data[probes[6]]))[0]) / (span.size - 1)
    metered = float(np.mean(pulse[settled] + helper_charge[settled] + flags_charge[settled]))
    unmetered = stored - metered
    leak = float(np.mean(helper_charge[settled] + flags_charge[settled])) + unmetered
    figures = {
        "locked": int(result.locked),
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
        "detector_zero_pct": 100 * zero,
        "settled_held_mv": 1e3 * float(np.mean(held[last])),
        "charge_zero_pct": 100 * charge_zero,
        "charge_gain_fc_per_pct": 1e15 * charge_slope / 100,
        "settled_sampler_fc": 1e15 * float(np.mean(pulse[settled])),
        "helper_leak_fc": 1e15 * float(np.mean(helper_charge[settled])),
        "flags_charge_fc": 1e15 * float(np.mean(flags_charge[settled])),
        "unmetered_charge_fc": 1e15 * unmetered,
        "stored_charge_fc": 1e15 * stored,
        "zero_drift_uv_per_cycle": 1e6 * float(np.polyfit(np.arange(CHECK_CYCLES // 2),
                                                           np.interp(starts[settled], t, data[probes[15]]), 1)[0]),
        "held_slope_mv_per_pct": 10 * held_slope,
        "model_settle_ns": duration * 1e9,
        "cycles": dtc.size - 1,
        "band": oscillator.band,
        "vctrl_preset_v": oscillator.vctrl,
        "vctrl_end_v": float(data[probes[6]][-1]),
        "load_shift_ppm": 1e6 * oscillator.load_shift,
        "gain_word": gain / 65536,
        "dtc_lsb_ps": lsb * 1e12,
        "window_open_delay_ps": fit.open_delay * 1e12,
        "window_close_delay_ps": fit.close_delay * 1e12,
    }
    if settle is not None:
        figures["settle_ns"] = settle * 1e9
    np.savez(WORK / "settle.npz", time=t, vctrl=data[probes[6]], dtc=dtc, errors=errors, held=held)
    return figures
