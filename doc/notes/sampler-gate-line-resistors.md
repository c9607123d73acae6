# Sampler gate-line resistors

## Cause

The sampler's bias section feeds three separate gate lines from one ramp reference, one each for the tap ramps (`ngt`), the `smp` ramps (`ngs`) and the replica and pulse ramps (`ngr`). Each is filtered by a 100 kOhm resistor into a 0.86 pF MOS capacitor, so that one group's switching kick does not reach another. The three resistors were plain SPICE resistors (`rgt`, `rgs`, `rgr`). They had no spread over corners or temperature, no capacitance to the substrate and nothing that a layout could be checked against. The specification asks for the kit's resistors and capacitors where the kit has them. Nothing read the block netlists for elements outside the kit, and LVS runs only on the drawn DTC, so no bench caught them.

## Fix

- **Resistors.** Each is now a `sky130_fd_pr__res_xhigh_po_0p35`, 13.6 um long, with its body on vss. An ngspice operating point on the kit's combined library, with 0.1 V across the resistor and the nominal resistor parameters, gave 100.07 kOhm at tt and 27 C, 100.07 kOhm at ss and -40 C, and 100.03 kOhm at ff and 125 C. The corners' high and low resistor sets move the sheet resistance by 15%. No DC current flows in a gate line, so the value only moves the corner of the 86 ns filter.
- **Test.** `tests/test_netlist_kit.py` runs in `make test`. It reads every subcircuit in `spice/` and fails on any statement that is not one of the following: an instance of a kit device (a `sky130_fd_pr` subcircuit of the combined library), an instance of a `sky130_fd_sc_hd` cell, an instance of a subcircuit of the project, or a `cw*` wire load of two nodes and a value. An instance whose node count differs from its subcircuit's ports also fails. Before the fix it failed on the sampler alone, on its three resistors. Its own cases are in `tests/cases/foreign_elements.sp`.

## Runs

The benches that hold the sampler were run on the design before the fix (a worktree of f5a925f) and after it, at tt, ss_cold and ff_hot, with `signoff sim signoff/skystrobe.toml BENCH --corner CORNER`. All runs are schematic. The "after" runs are in build/i19/BENCH_CORNER. The "before" runs are in build/base_BENCH_CORNER of that worktree for the detector, reference spur and model benches, and for the loop bench at tt. The "before" figures of the loop bench at ss_cold and ff_hot, and of the settling run, come from the CI run of 8371f97 in the README. The loop bench at tt gave that run's figures to four digits on this machine. Each cell gives before, then after.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| detector linear range, centred (%) | 11.5971, 11.5971 | 10.3719, 10.3741 | 10.5603, 10.5599 |
| detector linear range, early and late (%) | 8.482, 8.471; 8.482, 8.471 | 7.333, 7.321; 7.338, 7.327 | 7.621, 7.584; 7.634, 7.597 |
| detector linear range, 450 MHz (%) | 8.964, 8.964 | 9.520, 9.519 | 8.689, 8.684 |
| detector gain (fC/ps) | 0.028285, 0.028282 | 0.026672, 0.026712 | 0.025718, 0.025677 |
| detector charge zero (% of period) | 0.4100, 0.4100 | -1.6373, -1.6352 | 1.4399, 1.4403 |
| detector sign errors, charge with the window low (fC) | 0, 0.00087; 0, 0.00087 | 0, 0.00054; 0, 0.00054 | 0, 0.00055; 0, 0.00056 |
| reference spur (dBc) | -76.25, -76.28 | -82.85, -81.12 | -71.38, -71.45 |
| loop: locked, power (mW) | yes, 7.635; yes, 7.635 | yes, 6.07; yes, 6.067 | yes, 9.97; yes, 9.970 |
| loop: model agreement (%), gain and tau factors | 14.93 (1.149, 1.032); 15.55 (1.156, 1.043) | 13.97; 14.54 (1.036, 0.855) | 23.91 (0.966, 1.239); 23.87 (0.966, 1.239) |
| settling run: cycles, worst error of the last 16 (%) | 23, +2.70; 23, +2.70 | 29, -2.13; 29, -2.13 | 23, -2.45; 23, -2.45 |
| model: bandwidth (MHz) | 2.152 to 2.387; 2.153 to 2.387 | 1.306 to 2.232; 1.304 to 2.228 | 2.530 to 2.556; 2.527 to 2.553 |
| model: peaking (dB) | 0.7645, 0.7644 | 0.9335, 0.9345 | 0.7910, 0.7916 |
| model: worst fractional spur (dBc) | -38.87, -38.96 | -44.15, -44.08 | -45.63, -45.71 |
| model: cold starts, early and late starts | all locked, both | all locked, both | all locked, both |

Every row that held before holds after. The missed model agreement at ff_hot moved from 23.91% to 23.87%. At tt the model agreement rose by 0.6 points. The run's detector zero moved from 1.155% to 1.118% of the period, and the fitted gain and tau factors moved by 0.5% and 1.1%. In the model fit, the detector gain moved by at most 0.16% and its zero by at most 0.07 ps (both at ss_cold). The pulse delay and the vctrl load moved by at most 0.1%. The reference spur at ss_cold moved by 1.7 dB, within the 25 dB to which that bench resolves it (the note on the reference spur bench).

The loop benches took 25.7 to 27.7 minutes a corner and the settling runs 23.7 to 28.9 minutes, on a machine that also ran the other benches. Before the fix, the loop bench at tt took 25.3 minutes on this machine, with 26157 time points in its main run against 26174 after. So the three kit resistors did not change the run's cost. In the CI run of 8371f97 the loop bench took 16.4 to 18.4 minutes a corner on the same decks, with more of the machine busy. We did not trace why the runs here were slower.
