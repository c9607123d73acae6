import json
import subprocess
import sys

import numpy as np

import cycles
import pllmeas
import replay
from loopdeck import (BRIDGES, COSTS, CORNER, DYNAMIC_OUTPUTS, F_REF, F_VCO, FIRST_EDGE, FRAC, INT_N, LOGIC_INPUTS,
                      LOGIC_OUTPUTS, ROOT, T_REF, T_VCO, VDD, WORK, Core, SimulationFailed, band_levels, build_logic,
                      control, core_ports, deck_head, log, logic_inputs, logic_parameters, model_module,
                      modulator_start, ngspice, read, static_sources, transient)
from presets import dtc_delay, shared_presets

# RUN CHOICES
START_ERROR = 0.05                # first DTC edge late by this share of a VCO period, the phase step
CYCLES = 10
WRAP_CYCLE = 4                    # the cycle that takes the other modulus
PULSE_BEFORE = (-3.5e-9, -0.5e-9)  # vctrl lines fitted over these spans from each DTC edge
PULSE_AFTER = (6.0e-9, 8.2e-9)    # clear of the pulse, which ends by about 4.7 ns at ss_cold
RUN_AFTER = 9e-9                  # past the last DTC edge
LEAD_IN = 1e-9                    # ring edges before the cycle that precedes the first sample
LAUNCH_HIGH = 2e-9                # shortest high time of the pulse that launches the first code
LOCK_FLOOR = 0.01
BRIDGE_INPUTS = {"ref_clk": "ref_logic", "sign": "sign", **LOGIC_INPUTS}          # wrapper port: net
APPLIED = {**{f"m{bit}": f"d_m{bit}" for bit in range(3)}, **{f"c{bit}": f"d_c{bit}" for bit in range(7)},
           "sampler_en": "d_smp_en", "helper_en": "d_help_en"}

# MODEL FIT
# The fit does not depend on the transistor deck, so it runs in a process of its own from the start,
# on two ngspice runs at a time, so that it ends within the presets and the deck. The model bench of
# the same corner takes the stored fit (benches/store.py).
FIT_JOBS = 2


def start_model_fit():
    script = ROOT / "model" / "fit.py"
    if not script.is_file():
        return None
    log("model/fit.py started beside the transistor run")
    output = open(WORK / "model_fit.log", "w")
    return subprocess.Popen([sys.executable, str(script), "--out", str(WORK / "model.params"),
                             "--jobs", str(FIT_JOBS)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)


def finish_model_fit(process):
    if process is None:
        raise SimulationFailed("model/fit.py is not in this tree")
    process.wait()
    log(f"model/fit.py ended with exit {process.returncode}")
    if process.returncode != 0 or not (WORK / "model.params").is_file():
        tail = (WORK / "model_fit.log").read_text().strip()[-300:]
        raise SimulationFailed(f"model/fit.py failed: {tail}")
    return WORK / "model.params"

# REFERENCE
# The logic leaves reset on the first rising edge and launches the first code on the falling edge
# half a period before the first sampled edge. That pulse starts no earlier than FIRST_EDGE and may
# be shorter than half a period, so the first window need not wait a whole reference period.


def reference_pulses(rising):
    launch = max(rising[0] - T_REF, FIRST_EDGE)
    points = ["0 0", f"{launch - 50e-12:.6e} 0", f"{launch + 50e-12:.6e} {VDD}"]
    for edge in rising:
        points += [f"{edge - T_REF / 2 - 50e-12:.6e} {VDD}", f"{edge - T_REF / 2 + 50e-12:.6e} 0",
                   f"{edge - 50e-12:.6e} 0", f"{edge + 50e-12:.6e} {VDD}"]
    return [f"vsrc refsrc 0 pwl({' '.join(points)})", "rsrc refsrc ref 50"]

# TRANSISTOR RUN


def transistor_run():
    fit_process = start_model_fit()
    try:
        figures, problems = deck_and_measurements()
    except BaseException:
        if fit_process is not None:
            fit_process.kill()
            fit_process.wait()
        raise
    try:
        parameters = finish_model_fit(fit_process)
        figures.update(compare_with_model(parameters))
    except (SimulationFailed, ValueError) as failure:
        log(f"model comparison not made: {failure}")
        problems.append("step_error_pct not made")
    return figures, problems


def deck_and_measurements():
    # The presets take three processes, as the settling run's do, and the model fit two beside them.
    oscillator, fit, gain, lsb = shared_presets(processes=3)
    core = Core()
    sampler = core.nets("sampler")
    divider = core.nets("divider")
    helper = core.find("helper")
    filt = core.find("filter")
    vctrl_net = core.nets("filter")["vctrl"]
    refd = core.nets("dtc")["out"]

    # LOGIC START
    parameters = logic_parameters(oscillator.band, gain)
    start, launches, quantization = modulator_start(parameters, WRAP_CYCLE, CYCLES + 1)
    parameters.update(start)
    (WORK / "logic_parameters.json").write_text(json.dumps(parameters, indent=1))

    # ALIGNMENT
    # The whole top starts from the fit run's ring, regulator and divider state, so its ring runs as in
    # that run, scaled from the fit run's frequency to the channel.
    scale = fit.frequency / F_VCO
    edges, openings, closings = (np.asarray(times) * scale for times in (fit.edges, fit.openings, fit.closings))
    delay = dtc_delay(fit, launches[0][1])
    for opening, closing in zip(openings, closings[closings > openings[0]]):
        inside = edges[(edges > opening) & (edges < closing)]
        if inside.size != 1:
            raise SimulationFailed(f"{inside.size} sampled edges inside a window of the fit run")
        first = inside[0] + START_ERROR * T_VCO - delay
        if inside[0] - T_REF >= LEAD_IN and first - T_REF / 2 - FIRST_EDGE >= LAUNCH_HIGH:
            break
    else:
        raise SimulationFailed("the fit run shows no window late enough to align to")
    rising = [first + k * T_REF for k in range(CYCLES + 1)]
    stop = rising[-1] + dtc_delay(fit, launches[-1][1]) + RUN_AFTER
    log(f"transistor run: first sampled reference edge at {first * 1e9:.3f} ns, window at {opening * 1e9:.3f} ns, "
        f"stop at {stop * 1e9:.1f} ns")

    # DECK
    vvp = build_logic("loop_progress", "loop_progress", [ROOT / "benches" / "cosim" / "loop_logic.v",
                                                         ROOT / "benches" / "behavioural" / "loop_progress.v"], parameters)
    lines = deck_head("transistor run") + [f".include {ROOT / 'spice' / 'pll_core.sp'}"]
    lines += ["xcore " + " ".join(core_ports(core)) + " pll_core"]
    lines += [f"cload{k} out{k} 0 100f" for k in range(8)]
    lines += reference_pulses(rising)
    lines += static_sources(core, {**band_levels(oscillator.band), "bias_en": 1, "ldo_en": 1}, skip=DYNAMIC_OUTPUTS)
    # ngspice lowercases the model line, so the logic is named relative to the run folder.
    lines += BRIDGES + [
        f'.model logic d_cosim simulation="ivlng" delay=10p sim_args=["{vvp.name}"]',
        "abin [ref_logic sign " + " ".join(logic_inputs(core)) + "] [g_ref g_sign g_in2 g_in3 g_in4 g_in5] bridge_in",
        "alogic [g_ref g_sign g_in2 g_in3 g_in4 g_in5] [" + " ".join(f"g_{name}" for name in LOGIC_OUTPUTS) + "] logic",
        "about [" + " ".join(f"g_{name}" for name in DYNAMIC_OUTPUTS) + "] [" + " ".join(f"d_{name}" for name in DYNAMIC_OUTPUTS) + "] bridge_out"]
    lines += oscillator.snapshot.ic(core, "xcore.")
    lines += [f".ic v(xcore.{vctrl_net})={oscillator.vctrl:.5f} v(xcore.{filt}.zero)={oscillator.vctrl:.5f}"]

    # The divider's flops have several stable operating points, and the deck's solution picks one.
    # It starts in the fit run's state, so its windows open where the fit run's did.
    terms = [f"v({name})={value:.5f}" for name, value in fit.divider_state.items()]
    lines += [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]
    probes = {"refd": refd, "tap_p": sampler["tap_p"], "tap_n": sampler["tap_n"], "ckp": divider["ckp"],
              "ckn": divider["ckn"], "win": divider["win"], "m0": divider["m0"], "m1": divider["m1"],
              "m2": divider["m2"], "vctrl": vctrl_net, "up": f"{helper}.up", "dn": f"{helper}.dn",
              "zero": f"{filt}.zero"}
    probes = {key: f"v(xcore.{net})" for key, net in probes.items()}
    probes.update({"ref": "v(ref)", "supply": "i(vdd)"})
    # The logic's bridge inputs and applied outputs are saved for its replay in Icarus.
    vectors = list(probes.values()) + [f"v({net})" for net in list(BRIDGE_INPUTS.values()) + list(APPLIED.values())]
    lines += transient(stop) + [".save " + " ".join(vectors)] + control("loop", vectors)
    ngspice("loop", lines, progress=True)
    saved = read("loop", vectors)
    data = {"time": saved["time"], **{key: saved[name] for key, name in probes.items()},
            **{net: saved[f"v({net})"] for net in APPLIED.values()}}
    figures, problems = analyse(data, oscillator, gain, lsb, first, launches, quantization)
    figures.update({
        "cosim_reversals": COSTS["loop"].reversals,
        "deck_seconds_per_ns": COSTS["loop"].cpu_minutes * 60 / (stop * 1e9),
        "band": oscillator.band,
        "vctrl_preset_v": oscillator.vctrl,
        "load_shift_ppm": 1e6 * oscillator.load_shift,
        "gain_word": gain / 65536,
        "dtc_lsb_ps": lsb * 1e12,
    })

    # REPLAY
    # The logic alone in Icarus, on the bridge inputs at the run's accepted time points, must give
    # the codes, moduli and enables that the run applied.
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "loop_logic.v"]
    try:
        result = replay.check(WORK, "replay", "loop_logic", sources, parameters, saved["time"],
                              {port: saved[f"v({net})"] for port, net in BRIDGE_INPUTS.items()},
                              {port: saved[f"v({net})"] for port, net in APPLIED.items()}, VDD)
    except replay.ReplayFailed as failure:
        log(f"replay of the logic not made: {failure}")
        problems.append("replay_differences not made")
    else:
        figures["replay_differences"] = result.differences
        figures["replay_instants"] = result.compared
        if result.differences:
            log(f"replay: {result.differences} differences, the first {result.first}")
            problems.append(f"the replayed logic differs from the run at {result.differences} stretches")
    return figures, problems

# MEASUREMENTS


def analyse(data, oscillator, gain, lsb, first, launches, quantization):
    t = data["time"]
    dtc = pllmeas.crossings(t, data["refd"], VDD / 2)
    dtc = dtc[dtc > first - 1e-9][:CYCLES + 1]
    if dtc.size != CYCLES + 1:
        raise SimulationFailed(f"{dtc.size} DTC edges, the run needs {CYCLES + 1}")
    tap = pllmeas.crossings(t, data["tap_p"] - data["tap_n"], 0.0)
    errors = pllmeas.sampled_errors(dtc, tap, T_VCO)
    sampled = tap[cycles.sampled_edges(dtc, tap)]
    windows = pllmeas.pair_windows(pllmeas.crossings(t, data["win"], VDD / 2),
                                   pllmeas.crossings(t, data["win"], VDD / 2, rising=False))
    window_moduli = pllmeas.modulus_at(data, ["m0", "m1", "m2"], windows[:, 0], VDD)
    moduli = pllmeas.modulus_at(data, ["d_m0", "d_m1", "d_m2"], dtc, VDD)
    codes = sum((np.interp(dtc, t, data[f"d_c{bit}"]) > VDD / 2).astype(int) << bit for bit in range(7))
    ring = pllmeas.crossings(t, data["ckp"] - data["ckn"], 0.0)
    helper = pllmeas.helper_activity(data, "up", "dn", np.append(dtc, t[-1]), VDD)
    charges, levels = cycles.pulse_steps(t, data["vctrl"], dtc, T_VCO, PULSE_BEFORE, PULSE_AFTER)
    frequencies = cycles.cycle_frequencies(dtc, tap)
    before = cycles.frequency_between(tap, sampled[0] - T_REF, sampled[0])
    after = cycles.frequency_between(tap, dtc[0] + PULSE_AFTER[0], dtc[0] + PULSE_AFTER[0] + T_REF)
    references = cycles.reference_edges(pllmeas.crossings(t, data["ref"], VDD / 2), dtc, T_REF)
    expected = [code for _, code in launches]
    if list(codes) != expected:
        log(f"codes on the DTC {list(codes)} differ from the RTL's own sequence {expected}")

    # RUN RECORD
    run = {"corner": CORNER, "int_n": INT_N, "frac": FRAC, "f_ref": F_REF, "band": oscillator.band,
           "gain_word": int(gain), "vctrl": float(levels[0]),
           "vzero": float(np.interp(dtc[0], t, data["zero"])), "frequency_before": before, "samples": []}
    for k in range(dtc.size):
        run["samples"].append({"reference_edge": float(references[k]), "dtc_edge": float(dtc[k]),
                               "error": float(errors[k] * T_VCO), "code": int(codes[k]), "modulus": int(moduli[k]),
                               "charge": float(charges[k]),
                               "frequency": float(frequencies[k]) if k < frequencies.size else None})
    (WORK / "loop_run.json").write_text(json.dumps(run, indent=1))
    np.savez(WORK / "loop.npz", time=t, vctrl=data["vctrl"], dtc=dtc, errors=errors, charges=charges)

    figures = {
        "power_mw": 1e3 * pllmeas.average_power(t, data["supply"], VDD, dtc[0], dtc[-1]),
        "largest_step_pct": 100 * cycles.largest_step(dtc, moduli, T_VCO),
        "quantization_step_pct": 100 * lsb / T_VCO * float(np.max(np.abs(np.diff(quantization)))),
        "step_beyond_quantization_pct": 100 * cycles.largest_step(dtc - quantization * lsb, moduli, T_VCO),
        "start_error_pct": 100 * errors[0],
        "worst_error_pct": 100 * float(errors[np.argmax(np.abs(errors))]),
        "last_error_pct": 100 * errors[-1],
        "ring_offset_ppm": 1e6 * (before / F_VCO - 1),
        "first_charge_mv": 1e3 * charges[0],
    }
    result = pllmeas.loop_lock(dtc, windows, ring, window_moduli, helper, errors, charges, before, after,
                               floor=LOCK_FLOOR)
    for reason in result.reasons:
        log(f"lock rule: {reason}")
    figures["locked"] = int(result.locked)
    for name in ("window_misses", "count_misses", "helper_cycles", "wrong_sign"):
        figures[name] = int(getattr(result, name))
    figures["detector_zero_pct"] = 100 * result.detector_zero
    figures["charge_slope_mv_per_pct"] = 10 * result.charge_slope
    figures["first_response_ppm"] = result.first_response_ppm
    figures["first_error_pct"] = 100 * result.first_error
    figures["last_three_pct"] = 100 * result.last_three
    return figures, []

# MODEL COMPARISON


def compare_with_model(parameters):
    agreement = model_module("agreement")
    loop_model = model_module("loop")
    try:
        p = loop_model.read_parameters(parameters)
    except loop_model.ParameterError as failure:
        raise SimulationFailed(f"model parameters: {failure}") from None
    result = agreement.fit_step(p, agreement.read_run(WORK / "loop_run.json"))
    (WORK / "model_cycles.json").write_text(json.dumps({"errors": list(map(float, result["errors"])),
                                                        "frequencies": list(map(float, result["frequencies"]))}))
    return {name: float(result[name])
            for name in ("step_error_pct", "gain_factor", "tau_factor", "fit_residual_ps", "fit_residual_ppm")}
