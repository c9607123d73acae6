import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pllmeas  # noqa: E402

RIPPLE_HZ = 10e6
WINDOW = 1.5 / RIPPLE_HZ
SETTLE = 30e-9                 # release and ripple start to the window
TARGET_HZ = 700e6
FREQUENCY_TOLERANCE = 0.03
VDD_RIPPLE_MIN = 0.010         # peak at the pin
VECTORS = ["v(out0)", "v(p0)", "v(n0)", "v(vdd)", "v(vreg)"]


def fail(message):
    print(f"ripple: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "run.sp"
    try:
        data = pllmeas.read_wrdata(folder / "ripple_wave.txt", VECTORS)
    except ValueError as error:
        fail(str(error))
    time_points = data["time"]

    # WINDOW
    # A line fit over one ripple period reads 0.92 to 1.14 of a sinusoid's peak-to-peak,
    # depending on where the period starts. Over one and a half periods it reads 1.00 to 1.05.
    stop = time_points[-1]
    start = stop - WINDOW
    if time_points[0] > 0 or start < SETTLE:
        fail(f"data span {time_points[0]:.3g} to {stop:.3g} s leaves no {WINDOW:.3g} s window after {SETTLE:.3g} s")

    # OUTPUT EDGES
    # The threshold is half the pin's mean level, so the receiver's switching point does not ripple.
    vdd_mean = float(np.mean(data["v(vdd)"][time_points >= start]))
    rising = pllmeas.crossings(time_points, data["v(out0)"], vdd_mean / 2)
    edges = rising[(rising >= start) & (rising <= stop)]
    expected = TARGET_HZ * WINDOW
    if edges.size < (1 - 2 * FREQUENCY_TOLERANCE) * expected:
        fail(f"{edges.size} rising edges of out0 in the window, about {expected:.0f} expected")
    frequency = pllmeas.mean_frequency(edges)

    ring = pllmeas.crossings(time_points, data["v(p0)"] - data["v(n0)"], 0.0)
    ring = ring[(ring >= start) & (ring <= stop)]
    if ring.size < edges.size - 1:
        fail(f"{ring.size} ring crossings against {edges.size} output edges")

    # RIPPLE AT THE PIN AND ON VREG
    period_start = stop - 1 / RIPPLE_HZ
    vdd_ripple = pllmeas.tone_amplitude(time_points, data["v(vdd)"], RIPPLE_HZ, period_start, stop)
    vreg_ripple = pllmeas.tone_amplitude(time_points, data["v(vreg)"], RIPPLE_HZ, period_start, stop)

    print(f"f_mhz = {frequency / 1e6:.3f}")
    print(f"vdd_ripple_mv = {vdd_ripple * 1e3:.3f}")
    print(f"vreg_ripple_mv = {vreg_ripple * 1e3:.4f}")
    print(f"rejection_db = {20 * np.log10(vdd_ripple / vreg_ripple):.1f}")
    print(f"ring_jitter_pp_ps = {np.ptp(pllmeas.time_interval_error(ring)) * 1e12:.2f}")
    if deck.is_file():
        print(f"run_minutes = {(time.time() - deck.stat().st_mtime) / 60:.2f}")

    if abs(frequency / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        fail(f"ring at {frequency / 1e6:.1f} MHz, not within {FREQUENCY_TOLERANCE:.0%} of 700 MHz")
    if vdd_ripple < VDD_RIPPLE_MIN:
        fail(f"{vdd_ripple * 1e3:.2f} mV of ripple at the pin, under {VDD_RIPPLE_MIN * 1e3:.1f} mV")
    print(f"edges = {edges.size}")
    print(f"jitter_pp_ps = {np.ptp(pllmeas.time_interval_error(edges)) * 1e12:.2f}")


if __name__ == "__main__":
    main()
