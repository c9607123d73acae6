# Fit: run time

The fit took 13.4 minutes of wall time and 12.9 processor minutes at tt on this machine with other benches sharing it (`signoff sim signoff/skystrobe.toml model --corner tt`, run folder `build/fit2/base_tt`, schematic). Its parameter file is identical to that of the last CI run on the same netlists, where the fit took 12.6 minutes, so ngspice gives the same numbers from run to run. We ran each deck of that folder again with `rusage all` added (run folder `build/fit2/prof`, same netlists) to see where the time goes.

| Run | Seconds in the fit | Simulated | Equations | Timepoints | Newton iterations | Device load share |
| --- | --- | --- | --- | --- | --- | --- |
| bands | 261 | 165 ns at 25 ps | 4565 | 6931 | 32056 | 79% |
| tuning | 206 | 137 ns at 25 ps | 4565 | 5549 | 27064 | 79% |
| sampler | 245 | 293 ns, 50 ps maximum | 2386 | 18982 | 65780 | 77% |
| dtc | 54 | 345 ns, 100 ps maximum | 1578 | 9131 (1831 rejected) | 30186 | 76% |
| flags | 17 | 302 DC points | 463 | | 22908 | 87% |
| comparator, helper, bias, filter, regulator | 19 | | | | | |

The two ring runs carry the loaded top, about 900 transistors of which the ring itself is 136, and every one is evaluated on each of 4 to 5 Newton iterations at every 25 ps step. The step never grows, because the ring moves at every point. Device evaluation takes 79% of the time and the matrix factor and solve 10%. Each operating point of a ring run needs gmin stepping and about 1000 iterations (8 s), and the band run solves two of them.

The sampler run steps at a median of 6.5 ps. Its tap sources replay the ring's waveform as 2839 PWL points, and ngspice places a breakpoint at each one, then cuts the next step to a tenth of the distance to the following breakpoint at first order. 83% of its timepoints lie in the tap bursts.

We found no simulation work that feeds no figure. Every segment of the ring runs gives the band frequencies and the supply gain, or a tuning curve, or the window and the tap waveform. Every sampler cycle gives one offset and every DTC code one delay.

## Trials

Each trial ran a copy of the base deck with one change and was compared with the base run on the ring edges (0.2% of a period is 2.9 ps at the loop channel) and on the voltages (1 mV).

| Trial | Run | Time | Against the base run | Kept |
| --- | --- | --- | --- | --- |
| `bypass=1` | first 40 ns of the band run | transient 17% shorter | ring edges up to 25 ps off (0.7% of a period), 500 ppm on the mean frequency | no |
| `bypass=1` | sampler | 29% shorter | held difference up to 39 mV off, charge up to 0.9 fC, detector zero moves | no |
| `reltol=2e-3` | first 40 ns of the band run | 1.5% fewer iterations, no faster | edges within 0.5 ps, 19 ppm | no |
| `reltol=5e-3` | first 40 ns of the band run | 4% fewer iterations, no faster | edges within 0.05 ps, 3 ppm | no |
| `vntol=1e-5 abstol=1e-11` | first 40 ns of the band run | 2% fewer iterations, no faster | edges within 0.01 ps | no |
| `noopiter` | start of the band run | no faster | identical | no |
| 33 ps step | first 40 ns of the band run | 24% shorter in all | after the step correction 5 to 30 ppm, but the raw edges drift past 0.2% of a period | no |
| 40 ps step | first 40 ns of the band run | 30% shorter in all | after the step correction 50 to 80 ppm, raw edges drift further | no |
| taps as a B-source `pwl(time, ...)`, without breakpoints | sampler | 2.6 times fewer timepoints, 70% shorter | held difference up to 40 mV off, one sign flips | no |
| `itl2=100` and `itl2=300` | flags | no fewer iterations | | no |

The tolerances hardly change the Newton iterations, and a ring timepoint takes 4 to 5 of them at any setting tried.

A change of 1e-5 on the tap_p values of the sampler deck moved the held difference by 1.4 uV and the charge by 4e-5 fC. The sampler run is therefore smooth in its inputs, and the large moves in its two trials come from the device bypass and from the coarser sampling of the tap waveform.

## Result

No simulator change was kept, and a fit on one core still takes 12 to 13 minutes a corner under that load. The sampler run alone takes about 4 minutes and cannot be shortened within those limits, and the ring runs have neither idle segments nor a step or option that keeps their edges. What remains is to run independent decks side by side, which needs more cores and saves no processor time.

## Runs side by side

The fit runs its independent decks as parallel ngspice processes of one thread each (`model/fit.py --jobs N`, one job by default). The model bench runs it on three jobs, then the two starts side by side and the model cases on three jobs. The fit's own document gives the order of the runs.

The sampler takes the window and the tap waveform from the tuning run's held stretch, and the ramps after that stretch take most of the tuning run. A window run, the tuning deck stopped 1 ns after the held stretch, gives them within about 27 s, so the sampler starts beside the ramps. We ran that deck by hand against the tuning run of `build/base_tt` (run folder `build/trial/held`, schematic). ngspice wrote the same 1186 rows to the last digit, and only the last row differs, because ngspice cuts the last step to the stop. The fit still compares every value of the window run with the tuning run's and runs the sampler again if one differs.

We ran the bench at tt and at ss_cold on one job before the change, on a copy of the tree at 0e98778, and on three jobs after it, with other benches sharing the machine (`signoff sim signoff/skystrobe.toml model --corner CORNER`, schematic). The bench's processor minutes are the user and system time of `signoff sim`.

| Corner | Run folder | Jobs | Fit wall (min) | Fit processor (min) | Cases (min) | Bench wall (min) | Bench processor (min) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | `build/orig/build/base_tt` | 1 | 5.61 | 5.60 | 2.20 | 7.84 | 7.85 |
| tt | `build/par2_tt` | 3 | 4.00 | 6.38 | 0.53 | 4.55 | 7.74 |
| ss_cold | `build/orig/build/base_ss_cold` | 1 | 6.14 | 6.12 | 1.45 | 7.61 | 7.64 |
| ss_cold | `build/par_ss_cold` | 3 | 4.81 | 7.79 | 0.68 | 5.52 | 9.52 |

| Run at tt | One job (s) | Three jobs (s) |
| --- | --- | --- |
| bands | 130.6 | 128.6 |
| tuning | 107.8 | 111.0 |
| window | | 27.8 |
| sampler | 62.6 | 77.3 |
| dtc | 19.4 | 19.5 |
| flags | 7.6 | 9.3 |
| comparator, filter, helper, bias, regulator | 8.4 | 9.6 |

At both corners the parameter file of the three-job run is byte-identical to that of the one-job run, and so is every figure that the bench prints apart from the minutes. The comment lines carry the same text in another order, with the window line twice. Two more runs gave the same parameter file at tt: a first three-job run with the starts still beside the cases (run folder `build/par_tt`, bench 4.81 minutes), and a fit of the new code on one job, run outside signoff on the same header and netlist (run folder `build/dev/jobs1`).

On three jobs the band run comes first, and the fit then waits for the longer of the tuning run (111 s at tt) and the window, sampler and comparator runs (108 s). The fit took 0.8 processor minutes more at tt and 1.7 more at ss_cold. The window run is 0.46 and 0.60 of them, and the rest is the slower runs when three share the machine (at ss_cold the band run took 158 s against 143 and the sampler 89 s against 73). The same deck took up to 60% longer from one run to the next on this machine (the sampler at tt took 63 to 102 s over five runs), so these minutes hold to about 20%. ff_hot was not run, and the effect on CI has not been measured.
