#!/usr/bin/env python3
import pathlib
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "tests" / "cases" / "model_nominal.txt"

# RING, vco bench at tt (schematic): MHz at vctrl 0.45 V and 1.15 V, bands 0 to 63
F_LOW = [885.89, 855.96, 827.55, 800.86, 775.81, 752.19, 729.95, 708.95, 689.08, 670.28, 652.47, 635.53,
         619.47, 604.17, 589.60, 575.70, 562.43, 549.74, 537.61, 526.06, 514.99, 504.36, 494.18, 484.37,
         474.96, 465.86, 457.09, 448.67, 440.66, 432.81, 425.12, 417.75, 410.63, 403.80, 397.09, 390.66,
         384.42, 378.38, 372.54, 366.89, 361.42, 356.09, 350.93, 345.92, 341.09, 336.37, 331.78, 327.31,
         322.96, 318.72, 314.57, 310.53, 306.59, 302.75, 299.00, 295.34, 291.77, 288.29, 284.88, 281.56,
         278.31, 275.13, 272.03, 269.00]
F_HIGH = [999.75, 965.84, 934.00, 904.10, 875.98, 849.50, 824.51, 800.91, 778.59, 757.44, 737.39, 718.36,
          700.25, 683.02, 666.61, 650.95, 636.01, 621.70, 608.04, 594.96, 582.42, 570.38, 558.82, 547.73,
          537.07, 526.85, 517.02, 507.53, 498.39, 489.57, 481.04, 472.77, 464.78, 457.04, 449.55, 442.31,
          435.26, 428.42, 421.83, 415.43, 409.22, 403.16, 397.27, 391.58, 386.05, 380.69, 375.49, 370.44,
          365.51, 360.71, 356.04, 351.50, 347.07, 342.75, 338.55, 334.44, 330.43, 326.49, 322.65, 318.89,
          315.22, 311.63, 308.12, 304.68]

# Band 10, the band nearest 700 MHz, measured at five control voltages.
SHAPE_BAND = 10
SHAPE_V = [0.45, 0.70, 0.80, 0.90, 1.15]
SHAPE_MHZ = [652.47, 656.554, 670.622, 691.654, 757.44]

V_MID = 0.8
TUNE_V = np.round(np.arange(0.45, 1.1501, 0.05), 3)
TUNE_TARGETS_MHZ = [450.0, 575.0, 700.0]

# DTC, dtc bench at tt (schematic): the delay of every code, ns
DTC_DELAY_NS = [
    1.36399, 1.39310, 1.42243, 1.45111, 1.48054, 1.50970, 1.53906, 1.56772, 1.59688, 1.62579,
    1.65473, 1.68350, 1.71262, 1.74156, 1.77022, 1.79926, 1.82823, 1.85682, 1.88588, 1.91485,
    1.94340, 1.97247, 2.00134, 2.02978, 2.05910, 2.08778, 2.11701, 2.14579, 2.17467, 2.20368,
    2.23225, 2.26117, 2.29039, 2.31904, 2.34780, 2.37678, 2.40571, 2.43464, 2.46353, 2.49251,
    2.52128, 2.54979, 2.57902, 2.60771, 2.63636, 2.66538, 2.69443, 2.72355, 2.75225, 2.78086,
    2.80992, 2.83868, 2.86783, 2.89643, 2.92535, 2.95473, 2.98371, 3.01223, 3.04124, 3.07039,
    3.09890, 3.12790, 3.15698, 3.18570, 3.21542, 3.24382, 3.27216, 3.30153, 3.33019, 3.35924,
    3.38868, 3.41712, 3.44642, 3.47507, 3.50425, 3.53335, 3.56207, 3.59083, 3.62000, 3.64911,
    3.67756, 3.70669, 3.73604, 3.76443, 3.79359, 3.82275, 3.85196, 3.88083, 3.90983, 3.93898,
    3.96740, 3.99685, 4.02584, 4.05499, 4.08376, 4.11280, 4.14170, 4.17025, 4.19951, 4.22871,
    4.25801, 4.28696, 4.31596, 4.34518, 4.37406, 4.40313, 4.43243, 4.46162, 4.49034, 4.51920,
    4.54847, 4.57807, 4.60676, 4.63581, 4.66477, 4.69392, 4.72318, 4.75233, 4.78161, 4.81092,
    4.83972, 4.86880, 4.89778, 4.92729, 4.95631, 4.98525, 5.01515, 5.04424]

# SAMPLER AND COMPARATOR, detector bench at tt (schematic): offset ps, charge fC, held mV.
# The coarse sweep gives the points outside 10 ps and the 1 ps sweep those inside. The points
# beyond 216 ps come from the same deck with its coarse sweep started at -0.46 and at +0.16 of a
# period, in steps of 0.03, and stop where the bench's own window ends the pulse.
SAMPLER = [
    (-358.6, 5.27889, -238.492), (-315.7, 5.23901, -234.282), (-272.7, 5.28192, -235.43),
    (-215.22, 5.17824, -230.355), (-193.64, 4.93782, -222.021), (-172.07, 4.54993, -205.84),
    (-150.5, 4.31044, -190.436), (-128.9, 3.98915, -174.745), (-107.7, 3.32643, -149.275),
    (-86.1, 2.61408, -117.864), (-64.6, 2.00694, -86.109), (-43.1, 1.32657, -55.6169),
    (-21.5, 0.533065, -25.8047), (-3.69, 0.127613, -2.36034), (-2.68, 0.0931308, -1.2972),
    (-1.67, 0.0533782, -0.254345), (-0.7, 0.00879992, 0.796519), (0.3, -0.0452017, 1.91601),
    (1.2, -0.0946427, 3.04727), (2.3, -0.147919, 4.37333), (3.3, -0.195808, 5.6364),
    (21.4, -0.670994, 30.0066), (43.1, -1.41085, 58.2934), (64.6, -2.23184, 87.1151),
    (86.3, -2.88997, 117.285), (107.6, -3.67234, 146.632), (129.3, -4.55027, 176.674),
    (150.7, -5.30194, 205.181), (172.1, -5.94539, 233.512), (193.6, -6.7329, 262.219),
    (215.3, -7.49486, 290.133), (272.56, -9.2684, 368.815), (315.79, -10.5548, 425.412)]
# The comparator gave 0 at a held difference of 0.80 mV and 1 at 1.34 mV in the same run.
CMP_OFFSET_V = 1.07e-3
PULSE_DELAY = 1.5e-9         # hold and comparator before the pulse, as the model took it before the fit measured it

# WINDOW, divider bench at tt (schematic), divider clocked from n3 and p3: the n3 rising edge
# opens the window and the next p3 rising edge closes it, around the sampled p2 edge.
WIN_OPEN_EIGHTHS = -3
WIN_CLOSE_EIGHTHS = 1
WIN_OPEN_DELAY = 182.1e-12
WIN_CLOSE_DELAY = 196.9e-12

# HELPER, FILTER, BIAS AND FLAGS
CP_A = 10e-6
FILTER_R = 20e3
FILTER_C1 = 40e-12
FILTER_C2 = 1e-12
VCTRL_LOAD_CAPACITANCE = 0.0  # the blocks' load is taken into FILTER_C2 here
FILTER_VMID = 0.8
BIAS_SETTLE = 12.7e-6        # pump bench: vctrl within 1 mV of vmid after the preset
FLAG_LOW_V = 0.45
FLAG_HIGH_V = 1.15


def ring_curves():
    """Band frequency at V_MID and ratio curves near the three target frequencies.

    Band 10 gives the shape of ln f(v). Every other band is taken to have the same shape,
    scaled so that it spans its own measured 0.45 to 1.15 V ratio.
    """
    shape = PchipInterpolator(SHAPE_V, np.log(np.array(SHAPE_MHZ) / SHAPE_MHZ[2]))
    span = shape(1.15) - shape(0.45)
    scale = np.log(np.array(F_HIGH) / np.array(F_LOW)) / span
    f_mid = np.array(F_LOW) * np.exp(-scale * shape(0.45))
    curves = []
    for target in TUNE_TARGETS_MHZ:
        band = int(np.argmin(np.abs(np.log(f_mid / target))))
        curves.append((band, np.exp(scale[band] * shape(TUNE_V))))
    return f_mid, curves


def lines():
    f_mid, curves = ring_curves()
    text = ["# Nominal model parameter set, written by model/nominal.py from the typed tt figures",
            "# of the vco, dtc, detector, divider and pump benches (schematic). It is a test input,",
            "# not a fit.",
            "corner nominal", "vdd 1.8", "t_ref 2e-08", f"ring_v_mid {V_MID}"]
    text += [f"ring_f_band_{band} {f * 1e6:.6e}" for band, f in enumerate(f_mid)]
    text += [f"ring_tune_count {len(curves)}"]
    text += [f"ring_tune_band_{j} {band}" for j, (band, _) in enumerate(curves)]
    text += [f"ring_tune_points {len(TUNE_V)}"]
    text += [f"ring_tune_v_{i} {v:.3f}" for i, v in enumerate(TUNE_V)]
    for j, (_, ratio) in enumerate(curves):
        text += [f"ring_tune_ratio_{j}_{i} {r:.6f}" for i, r in enumerate(ratio)]
    text += [f"dtc_delay_{code} {delay * 1e-9:.6e}" for code, delay in enumerate(DTC_DELAY_NS)]
    text += [f"smp_points {len(SAMPLER)}"]
    for i, (offset, charge, held) in enumerate(SAMPLER):
        text += [f"smp_offset_{i} {offset * 1e-12:.6e}", f"smp_charge_{i} {charge * 1e-15:.6e}",
                 f"smp_held_{i} {held * 1e-3:.6e}"]
    text += [f"win_open_eighths {WIN_OPEN_EIGHTHS}", f"win_close_eighths {WIN_CLOSE_EIGHTHS}",
             f"win_open_delay {WIN_OPEN_DELAY:.4e}", f"win_close_delay {WIN_CLOSE_DELAY:.4e}",
             f"cmp_offset_v {CMP_OFFSET_V:.4e}", f"pulse_delay {PULSE_DELAY:.4e}", f"cp_up_a {CP_A:.4e}",
             f"cp_dn_a {CP_A:.4e}", f"filter_r {FILTER_R:.6e}", f"filter_c1 {FILTER_C1:.6e}",
             f"filter_c2 {FILTER_C2:.6e}", f"vctrl_load_capacitance {VCTRL_LOAD_CAPACITANCE:.4e}",
             f"filter_vmid {FILTER_VMID}", f"bias_settle {BIAS_SETTLE:.4e}",
             f"flag_low_v {FLAG_LOW_V}", f"flag_high_v {FLAG_HIGH_V}"]
    return text


def main(argv):
    output = pathlib.Path(argv[1]) if len(argv) > 1 else OUTPUT
    output.write_text("\n".join(lines()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
