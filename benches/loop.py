#!/usr/bin/env python3
"""Transistor loop bench: presets at the corner, then channel 13.9375 locked from a phase error."""
import json
import math
import os
import re
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pllmeas  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))

# CHANNEL
F_REF = 50e6
T_REF = 1.0 / F_REF
INT_N = 13
FRAC = 61440                      # 0.9375 x 2^16
CHANNEL = INT_N + FRAC / 65536.0
F_VCO = F_REF * CHANNEL
T_VCO = 1.0 / F_VCO

# RUN LENGTHS
SETTLE = 100e-9                   # regulator recovers from the ring's start before the first reference edge
STEP = 14e-12                     # about 100 steps a VCO period
LOCK_RUN = 1.6e-6
PRE_CYCLES = 2.6                  # three DTC edges; the third is the one aligned
START_ERROR = 0.05                # of a VCO period, DTC edge late
CHECK_CYCLES = 32
MAX_ALIGN_RUNS = 5
VMID = 0.8

LOGIC_OUTPUTS = ["b0", "b1", "b2", "b3", "b4", "b5", "m0", "m1", "m2",
                 "c0", "c1", "c2", "c3", "c4", "c5", "c6",
                 "smp_en", "help_en", "preset", "bias_en", "ldo_en"]


class SimulationFailed(RuntimeError):
    pass


def log(message):
    print(f"# {message}", flush=True)


# DECKS

KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_2"]


def kit_extra():
    """The kit cells that the top and the benches use beyond those of the listed blocks."""
    path = WORK / "kit_extra.sp"
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", pathlib.Path(NETLIST).read_text()))
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    text = []
    for cell in KIT_CELLS:
        if cell.lower() in {name.lower() for name in defined}:
            continue
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", library)
        if not found:
            raise SimulationFailed(f"the kit has no {cell}")
        text.append(found.group(0))
    path.write_text("\n".join(text) + "\n")
    return path


def deck_head(title):
    return [title, f".include {HEADER}", f".include {NETLIST}", f".include {WORK / 'kit_extra.sp'}",
            f".include {ROOT / 'spice' / 'pll_core.sp'}",
            ".options method=trap",
            f"vdd vdd 0 {VDD}"]


def ngspice(name, lines):
    """Write and run one deck; fail on any error line or a missing data file."""
    path = WORK / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(done.stdout + done.stderr)
    text = (done.stdout + done.stderr).lower()
    problems = [line for line in text.splitlines()
                if line.startswith("error") or "timestep too small" in line or "simulation interrupted" in line
                or "fatal" in line]
    if done.returncode != 0 or problems:
        raise SimulationFailed(f"{name}: ngspice exit {done.returncode}: {problems[:3]}")
    log(f"{name}: {time.monotonic() - started:.0f} s")
    return done.stdout


def digital_sources(values):
    """Static logic levels into the top's kit buffers, through 1 kOhm."""
    lines = []
    for name in LOGIC_OUTPUTS:
        level = VDD if values.get(name, 0) else 0.0
        lines += [f"vs_{name} s_{name} 0 {level}", f"rs_{name} s_{name} d_{name} 1k"]
    return lines


def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(6)}


def code_bits(code):
    return {f"c{bit}": (code >> bit) & 1 for bit in range(7)}


def core_instance():
    ports = ["vdd", "0", "ref", "ref_logic", "sign"] + [f"d_{name}" for name in LOGIC_OUTPUTS] + [f"out{k}" for k in range(8)]
    return ["xcore " + " ".join(ports) + " pll_core"] + [f"cload{k} out{k} 0 100f" for k in range(8)]


def ring_ic(vctrl):
    return [f".ic v(xcore.vctrl)={vctrl:.5f} v(xcore.xfilt.zero)={vctrl:.5f} v(xcore.p0)=0 v(xcore.n0)=1.5"]


# PRESET MEASUREMENTS

def ring_frequency(band, vctrl, tag):
    """The oscillator alone with every ring load of the top: regulator, bias, ring, the inv_2 that the divider,
    the sampler and the dummies present, and the output buffers. The full top costs ten times as much a step."""
    stop = SETTLE + 30e-9
    lines = deck_head(f"ring band {band} at {vctrl:.3f} V")[:4] + [".options method=trap", f"vdd vdd 0 {VDD}",
             "xbias vdd 0 vdd ib_ldo ib_dtc ib_smp ib_cp vref vmid bias",
             "xldo vdd 0 vref vdd ib_ldo vreg ldo"]
    lines += [f"xib{k} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1" for k, pin in enumerate(["ib_dtc", "ib_smp", "ib_cp"])]
    lines += [f"vb{bit} b{bit} 0 {VDD if (band >> bit) & 1 else 0}" for bit in range(6)]
    lines += [f"vc vctrl 0 {vctrl:.5f}",
              "xring vreg 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]
    for node in ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]:
        lines += [f"xl{node} {node} 0 0 vdd vdd l{node} sky130_fd_sc_hd__inv_2",
                  f"xm{node} l{node} 0 0 vdd vdd m{node} sky130_fd_sc_hd__inv_2",
                  f"xo{node} vdd vreg 0 {node} o{node} outbuf", f"co{node} o{node} 0 100f"]
    lines += [".ic v(p0)=0 v(n0)=1.5"]
    lines += [f".tran {STEP:.3e} {stop:.3e} 0 {STEP:.3e}", ".save v(p2) v(n2)", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {tag}.txt v(p2) v(n2)", ".endc"]
    ngspice(tag, lines)
    data = pllmeas.read_wrdata(WORK / f"{tag}.txt", ["v(p2)", "v(n2)"])
    edges = pllmeas.crossings(data["time"], data["v(p2)"] - data["v(n2)"], 0.0, rising=True)
    edges = edges[edges > SETTLE]
    return pllmeas.mean_frequency(edges)


def find_band():
    """Binary search on the band at vmid, then keep the nearer of the two neighbours."""
    low, high = 0, 63
    seen = {}
    while low < high:
        band = (low + high) // 2
        seen[band] = ring_frequency(band, VMID, f"band{band}")
        if seen[band] > F_VCO:
            low = band + 1
        else:
            high = band
    for band in (low - 1, low):
        if 0 <= band <= 63 and band not in seen:
            seen[band] = ring_frequency(band, VMID, f"band{band}")
    best = min(seen, key=lambda band: abs(math.log(seen[band] / F_VCO)))
    log(f"bands measured at {VMID} V: " + ", ".join(f"{b}:{seen[b]/1e6:.1f}" for b in sorted(seen)))
    return best, seen[best]


def find_vctrl(band, f_mid):
    """Secant search on vctrl inside the band."""
    points = [(VMID, f_mid)]
    vctrl = VMID + (0.1 if f_mid < F_VCO else -0.1)
    for step in range(5):
        frequency = ring_frequency(band, vctrl, f"vctrl{step}")
        points.append((vctrl, frequency))
        if abs(frequency / F_VCO - 1) < 30e-6:
            break
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise SimulationFailed("vctrl search: no frequency change")
        vctrl = min(1.15, max(0.45, v2 + (F_VCO - f2) * (v2 - v1) / (f2 - f1)))
    vctrl, frequency = min(points, key=lambda point: abs(point[1] - F_VCO))
    kvco = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    return vctrl, frequency, kvco


def dtc_step():
    """DTC delay at codes 0 and 127 with the loop's own bias and buffers."""
    lines = deck_head("dtc step")[:4] + [".options method=trap", f"vdd vdd 0 {VDD}",
             f"vsrc refsrc 0 pulse(0 {VDD} 5n 100p 100p {T_REF/2 - 100e-12:.4e} {T_REF:.4e})",
             "rsrc refsrc ref 50", "xbref ref 0 0 vdd vdd refb sky130_fd_sc_hd__buf_4",
             "xbias vdd 0 en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias", "ven en 0 {vdd}",
             "xmpl1 ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1",
             "xmpl2 ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1",
             "xmpl3 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1"]
    # code 0 for the first two edges, 127 for the next two; changes on the falling edges
    switch = 5e-9 + 1.5 * T_REF
    for bit in range(7):
        lines += [f"vc{bit} sc{bit} 0 pwl(0 0 {switch:.4e} 0 {switch + 100e-12:.4e} {VDD})",
                  f"xbc{bit} sc{bit} 0 0 vdd vdd c{bit} sky130_fd_sc_hd__buf_2"]
    lines += ["xdtc vdd 0 refb c0 c1 c2 c3 c4 c5 c6 ib_dtc refd dtc", "cwrefd refd 0 20f",
              "xload refd 0 0 vdd vdd refdl sky130_fd_sc_hd__inv_2",
              f".tran 5p {5e-9 + 4 * T_REF:.4e} 0 5p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata dtcstep.txt v(refb) v(refd)", ".endc"]
    ngspice("dtcstep", lines)
    data = pllmeas.read_wrdata(WORK / "dtcstep.txt", ["v(refb)", "v(refd)"])
    starts = pllmeas.crossings(data["time"], data["v(refb)"], VDD / 2, rising=True)
    ends = pllmeas.crossings(data["time"], data["v(refd)"], VDD / 2, rising=True)
    delays = [ends[ends > start][0] - start for start in starts[:4]]
    lsb = (delays[3] - delays[1]) / 127
    if not 5e-12 < lsb < 100e-12:
        raise SimulationFailed(f"DTC step {lsb * 1e12:.1f} ps is not a working DTC")
    return lsb, delays[1]


# LOGIC

def build_logic(name, band, gain, sampler_on):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    wrapper = ROOT / "benches" / "cosim" / "loop_logic.v"
    parameters = {"INT_N": INT_N, "FRAC": FRAC, "RECIP": recip_word(), "GAIN_INIT": gain, "BAND": band,
                  "LOOP_ON": int(sampler_on)}
    command = ["iverilog", "-g2012", "-o", str(WORK / f"{name}.vvp")]
    command += [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in sources] + [str(wrapper)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationFailed(f"iverilog: {done.stderr.strip()[:400]}")
    return WORK / f"{name}.vvp"


def recip_word():
    return round(2 ** 19 / CHANNEL)       # 1/N.F as rtl/residue_modulator.sv takes it


# CLOSED LOOP DECK

PROBES = ["v(xcore.refd)", "v(xcore.p2)", "v(xcore.n2)", "v(xcore.win)", "v(xcore.m0)", "v(xcore.m1)",
          "v(xcore.m2)", "v(xcore.held_p)", "v(xcore.held_n)", "v(xcore.vctrl)", "v(xcore.xhelp.up)",
          "v(xcore.xhelp.dn)", "i(vdd)"]


DYNAMIC = ["m0", "m1", "m2", "c0", "c1", "c2", "c3", "c4", "c5", "c6", "smp_en", "help_en"]
WRAPPER_OUTPUTS = ["b0", "b1", "b2", "b3", "b4", "b5", "m0", "m1", "m2", "c0", "c1", "c2", "c3", "c4", "c5", "c6",
                   "sampler_en", "helper_en", "preset", "bias_en", "ldo_en"]


def loop_deck(name, vvp, band, vctrl, delay, stop):
    """The whole top with the logic in d_cosim. Band, enables and preset are static presets from sources,
    because d_cosim holds every output at 0 through the operating point."""
    lines = deck_head(f"loop {name}")
    lines += [f"vsrc refsrc 0 pulse(0 {VDD} {SETTLE + delay:.5e} 100p 100p {T_REF/2 - 100e-12:.4e} {T_REF:.4e})",
              "rsrc refsrc ref 50"] + core_instance()
    static = {**band_bits(band), "bias_en": 1, "ldo_en": 1, "preset": 0}
    lines += [line for line in digital_sources(static) if line.split()[0][3:] not in DYNAMIC]
    digital = {"sampler_en": "smp_en", "helper_en": "help_en"}
    wrapper_nodes = [f"dig_{digital.get(port, port)}" for port in WRAPPER_OUTPUTS]
    lines += [f".model bridge_in adc_bridge(in_low={VDD/2} in_high={VDD/2} rise_delay=1p fall_delay=1p)",
              f".model bridge_out dac_bridge(out_low=0 out_high={VDD} out_undef={VDD/2} t_rise=60p t_fall=60p)",
              f'.model logic d_cosim simulation="ivlng" delay=10p sim_args=["{vvp}"]',
              "abin [ref_logic sign] [dig_ref dig_sign] bridge_in",
              "alogic [dig_ref dig_sign] [" + " ".join(wrapper_nodes) + "] logic",
              "about [" + " ".join(f"dig_{n}" for n in DYNAMIC) + "] [" + " ".join(f"d_{n}" for n in DYNAMIC) + "] bridge_out"]
    lines += ring_ic(vctrl)
    lines += [f".tran {STEP:.3e} {stop:.5e} 0 {STEP:.3e}", ".save " + " ".join(PROBES), ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(PROBES), ".endc"]
    ngspice(name, lines)
    return pllmeas.read_wrdata(WORK / f"{name}.txt", PROBES)


# ANALYSIS

def cycles(data):
    """Per reference cycle: DTC edge, the tap crossing nearest it, the held difference and the modulus."""
    time_axis = data["time"]
    dtc = pllmeas.crossings(time_axis, data["v(xcore.refd)"], VDD / 2, rising=True)
    tap = pllmeas.crossings(time_axis, data["v(xcore.p2)"] - data["v(xcore.n2)"], 0.0, rising=True)
    held = np.interp(dtc + 2e-9, time_axis, data["v(xcore.held_p)"] - data["v(xcore.held_n)"])
    bits = [np.interp(dtc, time_axis, data[f"v(xcore.m{bit})"]) > VDD / 2 for bit in range(3)]
    moduli = 8 + bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    nearest = tap[np.abs(tap[None, :] - dtc[:, None]).argmin(axis=1)]
    win_rise = pllmeas.crossings(time_axis, data["v(xcore.win)"], VDD / 2, rising=True)
    win_fall = pllmeas.crossings(time_axis, data["v(xcore.win)"], VDD / 2, rising=False)
    return {"dtc": dtc, "tap": tap, "raw": dtc - nearest, "held": held, "moduli": moduli,
            "win_rise": win_rise, "win_fall": win_fall}


def window_offset(cycle, index):
    """DTC edge minus the tap crossing inside the window nearest to it (may be several periods)."""
    edge = cycle["dtc"][index]
    centres = (cycle["win_rise"][:len(cycle["win_fall"])] + cycle["win_fall"][:len(cycle["win_rise"])]) / 2
    if len(centres) == 0:
        raise SimulationFailed("the divider gave no window")
    centre = centres[np.abs(centres - edge).argmin()]
    crossing = cycle["tap"][np.abs(cycle["tap"] - centre).argmin()]
    return edge - crossing


def helper_cycles(data, dtc):
    active = (data["v(xcore.xhelp.up)"] > VDD / 2) | (data["v(xcore.xhelp.dn)"] > VDD / 2)
    on = []
    for start, stop in zip(dtc[:-1], dtc[1:]):
        inside = (data["time"] >= start) & (data["time"] < stop)
        on.append(bool(active[inside].any()))
    return np.array(on)


def align(vvp, band, vctrl, kvco):
    """Shift the reference until the third DTC edge sits START_ERROR past the sampler's zero.
    The oscillator search ran without the divider and detector behind the ring loads, so the
    first runs also trim vctrl to the frequency that the whole top gives."""
    delay = 0.0
    skew = 0.0
    pairs = []
    target = lambda: skew + START_ERROR * T_VCO
    for attempt in range(MAX_ALIGN_RUNS):
        data = loop_deck(f"align{attempt}", vvp, band, vctrl, delay, SETTLE + delay + PRE_CYCLES * T_REF)
        cycle = cycles(data)
        tap = cycle["tap"][cycle["tap"] > SETTLE]
        frequency = pllmeas.mean_frequency(tap)
        offset = window_offset(cycle, 2)
        log(f"align {attempt}: vctrl {vctrl:.5f} V, {(frequency / F_VCO - 1) * 1e6:.0f} ppm, delay {delay * 1e9:.3f} ns, "
            f"offset {offset * 1e12:.1f} ps, held {cycle['held'][2] * 1e3:.1f} mV")
        if abs(frequency / F_VCO - 1) > 50e-6 and attempt < 2:
            vctrl += (F_VCO - frequency) / kvco
            pairs = []
            continue
        if abs(offset) < 0.1 * T_VCO:
            pairs.append((offset, cycle["held"][2]))
        spread = [pair[0] for pair in pairs]
        if len(pairs) >= 2 and max(spread) - min(spread) > 0.02 * T_VCO:
            slope, zero = np.polyfit([pair[1] for pair in pairs], spread, 1)
            skew = zero
        error = offset - target()
        if abs(error) < 0.004 * T_VCO and len(pairs) >= 2 and max(spread) - min(spread) > 0.02 * T_VCO:
            return delay, skew, vctrl
        if abs(error) < 0.004 * T_VCO:
            delay -= error - 0.04 * T_VCO      # a second point for the skew fit
        else:
            delay -= error
    raise SimulationFailed("the start could not be aligned to the window")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    kit_extra()
    figures = {}

    lsb, t0 = dtc_step()
    gain = round(T_REF / lsb * 65536)     # Q11.16
    log(f"DTC step {lsb * 1e12:.2f} ps, code-0 delay {t0 * 1e9:.3f} ns, gain word {gain / 65536:.2f}")

    band, f_mid = find_band()
    vctrl, f_preset, kvco = find_vctrl(band, f_mid)
    log(f"band {band}, vctrl {vctrl:.4f} V gives {f_preset / 1e6:.4f} MHz, Kvco {kvco / 1e6:.1f} MHz/V")

    open_logic = build_logic("open", band, gain, sampler_on=False)
    delay, skew, vctrl = align(open_logic, band, vctrl, kvco)
    log(f"reference delay {delay * 1e9:.3f} ns, detector skew {skew * 1e12:.1f} ps")

    closed_logic = build_logic("closed", band, gain, sampler_on=True)
    data = loop_deck("lock", closed_logic, band, vctrl, delay, SETTLE + delay + LOCK_RUN)
    cycle = cycles(data)
    errors = (cycle["raw"] - skew) / T_VCO
    helper_on = helper_cycles(data, cycle["dtc"])
    # The detector's own skew moves the tap crossings to where the sampler sees zero.
    result = pllmeas.lock_check(cycle["dtc"], cycle["tap"] + skew, cycle["moduli"][:-1], helper_on, F_VCO,
                                cycles=CHECK_CYCLES, error_limit=0.05, ppm_limit=200.0)
    last = errors[-CHECK_CYCLES - 1:]
    locked = result.locked

    start_window = cycle["dtc"][-CHECK_CYCLES - 1]
    power = pllmeas.average_power(data["time"], data["i(vdd)"], VDD, start_window, cycle["dtc"][-1])
    try:
        settle = pllmeas.settling_time(cycle["dtc"], errors, 0.02) - cycle["dtc"][0]
    except ValueError:
        settle = None

    figures.update({
        "locked": int(locked),
        "power_mw": power * 1e3,
        "settled": int(settle is not None),
        "residual_ps": float(np.sqrt(np.mean((last * T_VCO * 1e12) ** 2))),
        "worst_error_pct": float(100 * last[np.abs(last).argmax()]),
        "start_error_pct": float(100 * errors[2]),
        "frequency_ppm": result.frequency_ppm,
        "count_misses": result.count_misses,
        "helper_cycles": result.helper_cycles,
        "band": band,
        "vctrl_preset_v": vctrl,
        "skew_ps": skew * 1e12,
        "kvco_mhz_per_v": kvco / 1e6,
        "gain_word": gain / 65536,
        "dtc_lsb_ps": lsb * 1e12,
        "run_minutes": (time.monotonic() - started) / 60,
    })
    np.savez(WORK / "lock.npz", time=data["time"], vctrl=data["v(xcore.vctrl)"], dtc=cycle["dtc"], errors=errors)
    for reason in result.reasons:
        log(f"lock check: {reason}")
    if settle is not None:
        figures["settle_ns"] = settle * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (WORK / "figures.json").write_text(json.dumps(figures, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
