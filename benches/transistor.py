import json
import re
import subprocess
import sys
import time

import numpy as np

import pllmeas
from loopdeck import (BRIDGES, DYNAMIC_OUTPUTS, F_VCO, FIRST_EDGE, FRAC, HELD_DELAY, INT_N, LOGIC_OUTPUTS, ROOT,
                      T_REF, T_VCO, VDD, WORK, SimulationFailed, band_levels, build_logic, control,
                      core_ports, deck_head, launched_codes, log, logic_inputs, logic_parameters,
                      model_module, ngspice, read, reference_source, static_sources, transient)
from loopdeck import Core  # noqa: E402
from presets import dtc_delay, presets

# RUN CHOICES
LOOP_START = 0.02
PHASE_STEP = -0.03                # the reference moves early by this share of a VCO period
BEFORE_STEP = 10
AFTER_STEP = 25
CHECK_CYCLES = 32
LINEAR_RANGE = 0.05                # half of the sampler's narrowest linear span over the corners, about the charge zero

# TRANSISTOR RUN


def transistor_run():
    oscillator, fit, gain, lsb = presets()
    core = Core()
    ring = core.nets("ring")
    sampler = core.nets("sampler")
    divider = core.nets("divider")
    helper = core.find("helper")
    filt = core.find("filter")
    vctrl_net = core.nets("filter")["vctrl"]
    refd = core.nets("dtc")["out"]

    # ALIGNMENT
    # The whole top starts from the fit run's ring and regulator state, so its ring runs as in that run,
    # scaled from the fit run's frequency to the channel.
    parameters = logic_parameters(oscillator.band, gain)
    launches = launched_codes(parameters, 2)
    scale = fit.frequency / F_VCO
    moved = lambda times: np.asarray(times) * scale
    edges, openings, closings = moved(fit.edges), moved(fit.openings), moved(fit.closings)
    delay = dtc_delay(fit, launches[0][1])
    for opening, closing in zip(openings, closings[closings > openings[0]]):
        inside = edges[(edges > opening) & (edges < closing)]
        if inside.size != 1:
            raise SimulationFailed(f"{inside.size} sampled edges inside a window of the fit run")
        first = inside[0] + LOOP_START * T_VCO - delay
        if first - T_REF >= FIRST_EDGE:
            break
    else:
        raise SimulationFailed("the fit run shows no window late enough to align to")
    cycles = BEFORE_STEP + AFTER_STEP
    rising = [first + (k - 1) * T_REF + (PHASE_STEP * T_VCO if k > BEFORE_STEP else 0.0) for k in range(cycles + 2)]
    stop = rising[-1] + 3e-9
    log(f"transistor run: first sampled reference edge at {first * 1e9:.3f} ns, window at {opening * 1e9:.3f} ns")

    vvp = build_logic("loop_progress", "loop_progress", [ROOT / "benches" / "cosim" / "loop_logic.v",
                                                         ROOT / "benches" / "behavioural" / "loop_progress.v"], parameters)
    lines = deck_head("transistor run") + [f".include {ROOT / 'spice' / 'pll_core.sp'}"]
    lines += ["xcore " + " ".join(core_ports(core)) + " pll_core"]
    lines += [f"cload{k} out{k} 0 100f" for k in range(8)]
    lines += reference_source(rising[:1] + rising[1:])
    lines += static_sources(core, {**band_levels(oscillator.band), "bias_en": 1, "ldo_en": 1}, skip=DYNAMIC_OUTPUTS)
    lines += BRIDGES + [
        f'.model logic d_cosim simulation="ivlng" delay=10p sim_args=["{vvp}"]',
        "abin [ref_logic sign " + " ".join(logic_inputs(core)) + "] [g_ref g_sign g_in2 g_in3 g_in4 g_in5] bridge_in",
        "alogic [g_ref g_sign g_in2 g_in3 g_in4 g_in5] [" + " ".join(f"g_{name}" for name in LOGIC_OUTPUTS) + "] logic",
        "about [" + " ".join(f"g_{name}" for name in DYNAMIC_OUTPUTS) + "] [" + " ".join(f"d_{name}" for name in DYNAMIC_OUTPUTS) + "] bridge_out"]
    lines += oscillator.snapshot.ic(core, "xcore.")
    lines += [f".ic v(xcore.{vctrl_net})={oscillator.vctrl:.5f} v(xcore.{filt}.zero)={oscillator.vctrl:.5f}"]

    # The divider's flops have several stable operating points, and the deck's solution picks one.
    # It starts in the fit run's state, so its windows open where the fit run's did.
    terms = [f"v({name})={value:.5f}" for name, value in fit.divider_state.items()]
    lines += [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]
    probes = [f"v(xcore.{net})" for net in (refd, sampler["tap_p"], sampler["tap_n"], divider["ckp"], divider["ckn"],
                                            divider["win"], divider["m0"], divider["m1"], divider["m2"],
                                            sampler["held_p"], sampler["held_n"], vctrl_net)]
    probes += [f"v(xcore.{helper}.up)", f"v(xcore.{helper}.dn)", f"v(xcore.{filt}.zero)", "i(vdd)"]
    probes += [f"v(xcore.{core.nets('dtc')[f'c{bit}']})" for bit in range(7)]
    lines += transient(stop) + [".save " + " ".join(probes)] + control("loop", probes)
    ngspice("loop", lines, progress=True)
    data = read("loop", probes)
    figures, run = analyse_transistor(data, probes, oscillator, fit, gain, lsb, first)
    try:
        figures.update(compare_with_model(run, fitted_parameters(), oscillator.band, gain))
    except SimulationFailed as failure:
        log(f"model comparison not made: {failure}")
    return figures


def analyse_transistor(data, probes, oscillator, fit, gain, lsb, first):
    t = data["time"]
    cycles = BEFORE_STEP + AFTER_STEP
    dtc = pllmeas.crossings(t, data[probes[0]], VDD / 2)
    dtc = dtc[dtc > first - 1e-9][:cycles + 1]
    tap = pllmeas.crossings(t, data[probes[1]] - data[probes[2]], 0.0)
    raw = pllmeas.sampled_errors(dtc, tap, T_VCO)
    held = np.interp(dtc + HELD_DELAY, t, data[probes[9]] - data[probes[10]])
    zero, held_slope = pllmeas.detector_zero(raw, held)
    errors = raw - zero
    windows = pllmeas.pair_windows(pllmeas.crossings(t, data[probes[5]], VDD / 2),
                                   pllmeas.crossings(t, data[probes[5]], VDD / 2, rising=False))
    moduli = pllmeas.modulus_at(data, probes[6:9], windows[:, 0], VDD)
    ring = pllmeas.crossings(t, data[probes[3]] - data[probes[4]], 0.0)
    helper = pllmeas.helper_activity(data, probes[12], probes[13], dtc, VDD)

    # The DTC's own quantization, from each code's measured delay against the residue it stands for.
    codes = sum((np.interp(dtc, t, data[probes[16 + bit]]) > VDD / 2).astype(int) << bit for bit in range(7))
    residues = (np.arange(dtc.size) * FRAC % 65536) / 65536.0
    quantization = (np.array([dtc_delay(fit, code) for code in codes]) - dtc_delay(fit, 0)
                    - (1 - residues) * T_VCO) / T_VCO
    result = pllmeas.step_lock(dtc, windows, ring, moduli, helper, errors, cycles, BEFORE_STEP, LINEAR_RANGE,
                               quantization=quantization)
    for reason in result.reasons:
        log(f"transistor rule: {reason}")
    power = pllmeas.average_power(t, data["i(vdd)"], VDD, dtc[0], dtc[-1])
    run = {"raw": raw, "vctrl": float(np.interp(dtc[0], t, data[probes[11]])),
           "vc1": float(np.interp(dtc[0], t, data[probes[14]]))}
    np.savez(WORK / "loop.npz", time=t, vctrl=data[probes[11]], dtc=dtc, errors=errors, raw=raw, held=held)
    np.savetxt(WORK / "transistor_errors.txt", np.column_stack((dtc, raw, errors, held, codes, quantization)),
               header="dtc_edge_s raw_error error_from_detector_zero held_v code dtc_quantization")
    return {
        "locked": int(result.locked),
        "power_mw": power * 1e3,
        "worst_before_step_pct": 100 * result.worst_before_step,
        "worst_last_32_pct": 100 * float(errors[-CHECK_CYCLES - 1:-1][np.argmax(np.abs(errors[-CHECK_CYCLES - 1:-1]))]),
        "end_offset_pct": 100 * float(np.mean(errors[-9:-1])),
        "first_correction_pct": 100 * (errors[BEFORE_STEP + 1] - errors[BEFORE_STEP]),
        "dtc_quantization_pct": 100 * float(np.max(np.abs(quantization))),
        "step_seen_pct": 100 * (errors[BEFORE_STEP] - errors[BEFORE_STEP - 1]),
        "window_misses": result.window_misses,
        "count_misses": result.count_misses,
        "helper_cycles": result.helper_cycles,
        "wrong_corrections": result.wrong_corrections,
        "start_error_pct": 100 * errors[0],
        "detector_zero_pct": 100 * zero,
        "held_slope_mv_per_pct": 10 * held_slope,
        "band": oscillator.band,
        "vctrl_preset_v": oscillator.vctrl,
        "load_shift_ppm": 1e6 * oscillator.load_shift,
        "gain_word": gain / 65536,
        "dtc_lsb_ps": lsb * 1e12,
    }, run

# MODEL COMPARISON


def fitted_parameters():
    """This corner's model parameter set, from model/fit.py run in this bench."""
    script = ROOT / "model" / "fit.py"
    if not script.is_file():
        raise SimulationFailed("model/fit.py is not in this tree")
    parameters = WORK / "model.params"
    log("model/fit.py started")
    started = time.monotonic()
    done = subprocess.run([sys.executable, str(script), "--out", str(parameters)], cwd=ROOT,
                          capture_output=True, text=True)
    (WORK / "model_fit.log").write_text(done.stdout + done.stderr)
    log(f"model/fit.py ended after {(time.monotonic() - started) / 60:.2f} min")
    if done.returncode != 0 or not parameters.is_file():
        raise SimulationFailed(f"model/fit.py failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parameters


def model_errors(parameters, state, tag):
    path = WORK / f"step_{tag}.json"
    path.write_text(json.dumps(state, indent=1))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "step.py"), str(parameters), str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    (WORK / f"step_{tag}.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^error_(\d+)\s*=\s*(\S+)", done.stdout))
    if done.returncode != 0 or len(found) != state["cycles"]:
        raise SimulationFailed(f"model/step.py: {(done.stdout + done.stderr).strip()[-300:]}")
    return np.array([float(found[str(k)]) for k in range(state["cycles"])])


def compare_with_model(run, parameters, band, gain):
    """The model from the transistor run's own state at its first sample, with the phase and the
    frequency offset fitted to the cycles before the step, then step_error_pct on the cycles after."""
    agreement = model_module("agreement")
    measured = run["raw"] * T_VCO
    cycles = measured.size
    state = {"band": band, "gain_word": gain, "int_n": INT_N, "frac": FRAC, "vctrl": run["vctrl"],
             "vc1": run["vc1"], "phase_s": float(measured[0]), "frequency_ppm": 0.0,
             "step_period": PHASE_STEP, "step_after": BEFORE_STEP, "cycles": cycles}
    before = slice(0, BEFORE_STEP)

    # The response before the step is close to linear in the start phase and frequency, so two
    # perturbed runs give the least-squares start, and one more run is taken from it.
    base = model_errors(parameters, state, "base")
    columns = []
    for key, delta in (("phase_s", 0.01 * T_VCO), ("frequency_ppm", 50.0)):
        moved = dict(state, **{key: state[key] + delta})
        columns.append((model_errors(parameters, moved, key) - base)[before] / delta)
    shift, *_ = np.linalg.lstsq(np.column_stack(columns), (measured - base)[before], rcond=None)
    state["phase_s"] += float(shift[0])
    state["frequency_ppm"] += float(shift[1])
    model = model_errors(parameters, state, "fitted")
    residual = float(np.sqrt(np.mean((model - measured)[before] ** 2)))
    error = agreement.step_error_pct(measured, model, BEFORE_STEP, AFTER_STEP)
    np.savetxt(WORK / "model_errors.txt", np.column_stack((measured, model)), header="transistor_s model_s")
    return {"step_error_pct": error, "model_phase_ps": state["phase_s"] * 1e12,
            "model_frequency_ppm": state["frequency_ppm"], "model_fit_rms_ps": residual * 1e12}
