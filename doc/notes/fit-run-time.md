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

No change was kept, and the fit still takes 12 to 13 minutes a corner. The sampler run alone takes about 4 minutes and cannot be shortened within those limits, and the ring runs have neither idle segments nor a step or option that keeps their edges. Running the DTC, filter and helper decks beside the band run, and the sampler beside the tuning ramps from a run of the tuning run's first segment alone (once that run is shown to give the same window and tap waveform), would bring the wall time to about 10 minutes with the same results, but it needs a second core and saves no processor time.
