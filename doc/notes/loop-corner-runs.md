# Loop: the two runs at the three corners

This note records the runs of the earlier loop benches, a transistor run of 35 cycles and a settling run with the divider inside the co-simulation. Both were replaced by the runs in the notes on the loop's transistor run and on the settling run, and the figures below no longer describe the design.

We ran both loop benches at tt, ss_cold and ff_hot on the schematic, six runs side by side, with the benches' 30-minute bound raised to 90 minutes in a copy of the configuration (run folders build/main/settle-CORNER and build/main/loop-CORNER). Neither bench passed at any corner, for three separate reasons.

## Run time

| Bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| settling run, ngspice (min) | 67.8 | 70.0 | 61.0 |
| settling run, ngspice processor (min) | 59.2 | 61.7 | 52.3 |
| transistor run, whole bench (min) | 85.3 | 85.0 | 82.4 |
| transistor run, ngspice (min) | 61.3 | 59.9 | 59.3 |
| transistor run, ngspice processor (min) | 52.6 | 51.6 | 50.8 |
| transistor run, model fit (min) | 13.7 | 13.6 | 13.9 |

Eight to eleven processes shared the eight cores for most of these runs, so the wall minutes are up to a third above the processor minutes (75.9 processor minutes for the whole tt transistor bench). Either way both benches are about twice the 30 minutes a corner that sign-off allows them, so in sign-off they stop at that bound. The note on the two loop runs gives where the time goes and what was tried against it.

## Settling run

Each settling run ended with ngspice's co-simulation printing `error: time reversal ... in icarus shim vpi!` (84, 87 and 95 times at tt, ss_cold and ff_hot). The shim prints it when ngspice rejects a time step after the logic has already been advanced to it. The bench fails a run on any error line, so it printed no figure. The rejected steps come from the logic's bridges (the note on the two loop runs: 229 rejected points in 50 ns of the transistor deck, none with the logic outputs held by sources). The reversals are 2 to 13 ps, less than one time step, but the logic's state at those points is not checked, so the runs do not count.

Read from the same data with the bench's lock rule (`pllmeas.settled_lock`), outside the bench and only to see where the loop went, every corner settles:

| Figure (% of the period) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| first sampled error, placed at +5 | +4.94 | +5.18 | +4.93 |
| worst of the last 32 cycles | 1.77 | 3.03 | 2.75 |
| mean of the last 16 cycles, from the tap crossing | +0.25 | -1.27 | -1.33 |
| drift between the last two 16-cycle means | 0.17 | 0.01 | 0.30 |
| helper cycles | 0 | 0 | 0 |

An earlier reading of this table gave the first sample as about +12% at every corner. That figure came from the DTC edge of the reference pulse at 2 ns, which comes before the divider arms its first window, and the bench's own analysis starts one edge later. The placed sample reads within 0.2% of the 5% aimed at.

## Transistor run

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| locked | 0 | 0 | 0 |
| start error (% of the period, placed at +2) | +2.92 | +2.52 | -41.96 |
| worst of the ten cycles before the step (%) | 5.75 | 5.05 | -51.56 |
| corrections of the wrong sign before the step | 1 | 6 | 0 |
| window misses, count misses, helper cycles | 0, 0, 0 | 0, 0, 0 | 33, 0, 32 |
| mean of the last 8 cycles (%) | +2.31 | +3.21 | -49.48 |
| `step_error_pct` | 441.6 | 20.58 | not made |
| power (mW) | 7.62 | 6.03 | 9.87 |

At tt and ss_cold the divider, the window and the helper were clean on all 36 samples. The runs missed the rule on two counts before the step. One sample read 5.75% and 5.05% of the period against the 5% bound, with the DTC's quantization moving the sampled error by up to 2% from cycle to cycle, and 1 and 6 corrections had the wrong sign. At ff_hot the first sample lay 42% of a period early, outside the window, the helper pumped on 32 cycles and the error never came back within 35 cycles. The note on the divider's start state gives the cause, which is now fixed.

At tt the model's sampled errors lie within 7.5 ps of the transistors' on all 36 samples (3.4 ps rms, model_errors.txt in build/main/loop-tt), and the per-cycle corrections after the step differ by at most 2.98 ps. The transistors' first correction after the step was only 0.68 ps, because the DTC's quantization changed by -0.21% of the period in that cycle and nearly cancelled the loop's own correction, so `step_error_pct` read 441.6%. At ss_cold the corrections differ by at most 4.33 ps against a first correction of 21.0 ps (20.58%). Taken net of the DTC's quantization, as the lock rule takes its corrections, the loop's first correction is 3.6 ps at tt and 3.9 ps at ss_cold, and the corrections differ by up to 3 ps and 4.3 ps, which is 82% and 110%. At ss_cold the sampled errors themselves drift apart, up to 28 ps (20.6 ps rms). We did not trace where the model's per-cycle corrections lose those 3 to 4 ps. The fitted frequency offset of 259 ppm at tt amounts to 1.1 mV of vctrl at the ring's 158 MHz/V.

## Transistor run at ff_hot, after the divider fix

With the divider started in the fit run's state (the note on the divider's start state), the transistor run at ff_hot was run again with the same 90-minute bound (build/main/loop2-ff_hot, schematic). The divider, the window and the helper were clean on all 36 samples, and every sample before the step lay within 3.66% of the period. Net of the DTC's quantization the error fell from 3.35% to 1.86% over the ten cycles, with corrections of -0.09 to -0.28% a cycle, except one of +0.01% (0.14 ps) from the ninth to the tenth sample. The rule counts that one as a correction of the wrong sign, so the run did not pass. It gave 9.98 mW, and `step_error_pct` read 36.1% with a fitted start offset of 105 ppm. The run took 80.9 minutes, 58.2 of them in ngspice.

## What stays open

- The benches' run time (about 60 minutes of ngspice a run), which keeps both out of sign-off.
- The co-simulation's time reversal on rejected steps in the settling deck.
- The model comparison, whose per-cycle corrections lie 3 to 4 ps from the transistors', and whose figure divides by a first correction that the DTC's quantization can nearly cancel.

Each is on `signoff/pending` under the rows that it keeps open.
