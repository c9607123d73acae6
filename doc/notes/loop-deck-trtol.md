# Loop decks: the truncation tolerance that XSPICE lowers

## Cause

ngspice lowers `trtol` from its default of 7 to 1 in any deck that holds an XSPICE device. In this project only the two loop decks hold them: the transistor deck of the `loop` bench and the settling deck of the `settle` bench, which carry the logic in `d_cosim` and its bridges. Every other deck runs at 7, and that includes the oscillator-alone decks that set the presets (band, tuning curve, preset vctrl, snapshot) and every deck of the model fit. The log of each loop deck said "Reducing trtol to 1 for xspice 'A' devices", and no note had read it.

At a 14 ps maximum step, trapezoidal integration reads the ring slow, and by more at the looser tolerance. The presets' band-7 deck at 0.8 V at tt (schematic, 60 ns, frequency over its last 40 ns, run folders `build/trtol/ring/*`, from the `tuning0.sp` of `build/x7/loop_tt`) gave these frequencies:

| Step and tolerance | Frequency (MHz) | From the 5 ps run (ppm) |
| --- | --- | --- |
| 5 ps, trtol 1 | 697.1536 | 0 |
| 5 ps, trtol 7 | 697.1536 | 0 |
| 14 ps, trtol 1 (the loop decks) | 696.8999 | -364 |
| 14 ps, trtol 7 (the presets) | 696.7712 | -548 |

The presets solve vctrl for the channel on the decks at trtol 7, and the transistor deck then ran the same ring at trtol 1, about 200 ppm faster at tt. That is most of the "ring before the first pulse" of +207 to +396 ppm at tt that the note on the loop's transistor run took for the presets' open-loop offset. The gap depends on the corner: +214 ppm at tt, +114 at ff_hot and -3 at ss_cold in build/i19.

## Fix

`benches/loop.py` writes `set xtrtol=7` into the `.spiceinit` of its run folder. This keeps the default tolerance in the loop decks, so they step the ring as the presets' decks did. Decks without XSPICE devices are not touched.

## Runs

All runs are on the schematic. The "before" runs are build/i19/BENCH_CORNER (the note on the sampler's gate-line resistors). The "after" runs are build/x7/BENCH_tt and build/s1/BENCH_CORNER, made with `signoff sim signoff/skystrobe.toml BENCH --corner CORNER` on a shared machine (load 5 to 13). Each cell gives before, then after.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| loop: locked, power (mW) | 1, 7.635; 1, 7.634 | 1, 6.067; 1, 6.065 | 1, 9.970; 1, 9.971 |
| loop: ring before the first pulse (ppm from the channel) | +214; +11 | -3; +18 | +114; +1 |
| loop: detector zero (%), charge slope (mV per %) | +1.12, -0.340; +1.15, -0.339 | -0.31, -0.335; -0.36, -0.334 | -0.15, -0.421; -0.21, -0.413 |
| loop: first response (ppm), mean of the last three from the zero (%) | -256, +2.29; -230, +0.70 | -255, +2.20; -237, +2.30 | -437, +0.64; -415, -0.03 |
| loop: step_error_pct (gain factor, tau factor) | 15.55 (1.156, 1.043); 51.48 (1.378, 1.515) | 14.54 (1.036, 0.855); 12.40 (1.124, 1.097) | 23.87 (0.966, 1.239); 35.39 (0.997, 1.354) |
| loop deck: time points, iterations | 26174, 107316; 16837, 74870 | 26869, 109170; 16628, 74200 | 23308, 92757; 16828, 71577 |
| loop deck: processor minutes, seconds a ns | 16.8, 4.34; 12.4, 3.19 | 16.5, 4.31; 11.2, 2.93 | 14.0, 3.61; 10.4, 2.67 |
| settling run: cycles, static offset (%) | 23, 1.17; 23, 1.14 | 29; 29 | 23; 23 |
| settling deck: processor minutes | 15.0; 14.5 | 17.4; 15.3 | 14.1; 12.6 |

Every lock row and the power row hold as before, and the settling run stops on the same cycle at every corner. The transistor deck needs 30% fewer iterations and 26 to 32% less processor time, because steps are no longer rejected for truncation error (5415 of 26174 at tt before; 3 of 4355 after, over the deck's first 60 ns in `build/trtol/deck60`). The settling deck, whose points are set by its logic events and the maximum step, gained 3 to 12%.

`model_agreement` moved the wrong way at tt and ff_hot. At tt the ring now starts 11 ppm from the channel, and every cycle of the run lies 18 to 41 ppm below the model's frequency at the model's own gain and time constant (12 to 45 ppm below in the run before). The fit takes that steady gap into both factors, and reads 51.5% where it read 15.6%. At the model's own factors, the model's sampled errors lie within 0.39% of a period of the run's over the ten cycles, against 0.31% before, so the two runs are about as close to the model. The fit of two free factors to ten cycles is what magnifies the difference. The row stays on `signoff/pending`, with these figures. The source of that gap, present in both runs, is not traced. A ring that drifts after its start is the cause that the note on the loop's transistor run found before.

The change is kept although it worsens a listed miss, because without it the transistor bench cannot keep its 30-minute bound on the slower host of the CI run of 4249195 (note on the CI run time): there the presets took 8.5 to 12.7 minutes in the runs above, and the deck at trtol 1 another 14.0 to 16.8 minutes of processor.
