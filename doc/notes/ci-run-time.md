# CI run time

`.ci/run` on a clean clone of cfce1e4 took 73 minutes on this 8-core machine, against the 75 minutes it is allowed and the 45 aimed at. The build took 2 minutes, `signoff run` 55 minutes on the spec checks and 17 on the two planted faults, and `make test` ran beside the spec checks (62 s for pytest). The run before it, on 1ec0059, took 86 minutes.

Sign-off starts each bench as the first row that needs it comes up, in the order of the rows, so the benches of the locked rows start first and the plan's own rows (detector, divider, edge flags) come last. The bench minutes of the cfce1e4 run, every core busy:

| Bench | tt | ss_cold | ff_hot | Started after (min) |
| --- | --- | --- | --- | --- |
| vco | 15.3 | 17.3 | 13.7 | 0 |
| dtc | 6.0 | 6.1 | 6.0 | 0 |
| loop | 30, stopped | 30, stopped | 30, stopped | 0 to 6 |
| settle | 30, stopped | 30, stopped | 30, stopped | 6 to 14 |
| model | 18.3 | 18.1 | 18.1 | 15 to 30 |
| logic | 3.6 | | | 30 |
| detector | 21.3 | 21.0 | 19.4 | 34 to 35 |
| divider | 12.1 | 11.7 | 11.2 | 36 |
| divider_speed | 3.8 | 3.8 | 3.8 | 44 to 47 |
| vflags | 3.4 | 3.4 | 3.5 | 47 |

The spec checks took about 420 core-minutes, and 180 of them are the six loop runs, which stop at their 30-minute bound without a figure because each needs about 80 minutes (the note on the loop runs at the three corners). The detector bench starts only when the loop runs free their cores, and its 20 minutes set the end of the spec checks. The faults rerun the model bench at every corner and the logic bench, so the fit's 13 minutes are paid again there.

The divider, detector and vco benches were made faster without changing what they measure (their notes give the profiles and trials), and this took CI from 86 to 73 minutes. The fit of the model bench could not be made faster within the same accuracy (the note on the fit's run time). The six loop runs cost CI up to 180 core-minutes whether they finish or stop, so CI comes much closer to 45 minutes only when the loop benches run faster.

## The run of c357a57

The ripple, quadrature, reference-spur and bias benches, the band-switch fault and the DTC's own configuration were added, and `.ci/run` on a clean clone of c357a57 took 76 minutes. The spec checks of the loop configuration took 51 minutes (3071 s) and its three faults 22 (1326 s), with the build and the last of the tests making up the rest. The spec checks ran faster than before although they held more benches. The vco, detector and divider runs took 11.5 to 14.8, 10.8 to 12.1 and 7.6 to 8.0 minutes a corner, against 13.7 to 17.3, 19.4 to 21.3 and 11.2 to 12.1 in the run of cfce1e4. Their decks did not change, and we have not traced why. The new benches took 3.4 to 3.8 minutes a corner (ripple) and 6.4 to 9.8 (ref_spur). The faults phase grew from 17 to 22 minutes, because the band-switch fault reruns the vco bench at every corner beside the model bench. The DTC's configuration ran on two cores beside those faults and finished in about 10 minutes (546 s of spec checks, DRC 12 s, LVS 7 s, its fault 34 s), so it added nothing to the end of the run. The minute over the 75 allowed is in the faults phase.

## The run of 8371f97

With the ten-cycle transistor run and the settling run that stops at lock, `.ci/run` on a clean clone of 8371f97 took 35 minutes. The spec checks of the loop configuration took 26 minutes (1551 s) and its three faults 9 (563 s). The transistor runs took 16.4 to 18.4 minutes a corner and the settling runs 15.1 to 18.0, with presets of 5.3 to 6.3 and 5.1 to 6.6 minutes, and the model bench 6.7 to 11.0. The machine ran at a load of 10 to 14 on its 8 cores while the six loop runs, the model bench and the block benches overlapped. The DTC's configuration spent 240 s on its spec checks beside the faults. An earlier clone of the same design under `/tmp/ci.PszM` lost the logic in both loop benches, because ngspice lowercased the path of the `d_cosim` model (note on the co-simulation replay), and that run was stopped.

## The run of 4249195 on a slower host

`.ci/run` on a clean clone of 4249195 (`/tmp/ci.main`) took 86 minutes and failed. The DTC's configuration gave `SIGNOFF OPEN`, as before. The loop configuration gave `SIGNOFF FAIL`, and its only failures beyond the rows on `signoff/pending` were the six loop runs. Each stopped at its 30-minute bound, so `lock_typical`, `lock_corners`, `lock_settling`, `power` and `model_agreement` had no value. The spec checks took 59 minutes (3544 s) and the three faults 26 (1575 s), and all three faults were caught. `make test` passed (460 tests).

This host ran the same decks about 2.2 times slower than the host of the 8371f97 run:

- The transistor deck cost 4.3 processor seconds a ns at tt (build/i19/loop_tt, and also before the sampler change), against 2.04 in the runs of the note on the loop's transistor run. The settling deck cost 1.7 to 1.8, against 0.72 to 0.78.
- A fixed Python loop of 20 million additions took 2.2 to 2.9 processor seconds with the host idle, and 2.3 to 4.5 with eight copies at once.
- The block benches took longer than in the c357a57 run above. The detector took 18.2 to 20.2 minutes a corner against 10.8 to 12.1, and the vco took 10.6 to 17.5.
- In the CI run the presets took 15.6 to 19.8 minutes, with the machine at a load of 11 to 13. The transistor runs had reached their fifth cycle at 27 to 28 minutes and the settling runs their tenth at 25 to 28.
- Without the other benches of sign-off beside them, at a load of about 6, the loop runs took 25.7 to 27.7 minutes a corner and the settling runs 23.7 to 28.9 (build/i19, in the note on the sampler's gate-line resistors).

On this host the loop runs cannot keep their 30-minute bound under CI's load. The whole run also cannot keep within 75 minutes. The bound was not raised and `patience` was not set. The item is on `signoff/pending` as `loop_bench_minutes`. It needs either a host as fast as that of the 8371f97 run, or loop decks about half as costly.

## Shared presets and fit, and the loop decks' tolerance

Three changes cut the work of the loop configuration at each corner, for the slower host:

- **Presets.** The transistor and settling runs make the same presets from the same decks. The first bench of a corner to need them makes them under a lock in `build/shared/` and stores them, and the other waits for the lock and takes them (`benches/store.py`). The store's key is a digest of the corner's settings, the header, the cells without their comment lines and every file under `benches/`, `model/`, `rtl/` and `spice/`, so a planted fault or any change to a block or a script makes its own. A run that fails stores nothing. The presets at tt, ss_cold and ff_hot came out the same whichever bench made them, and the transistor bench now runs them on three processes, as the settling bench did.
- **Fit.** The model bench and the transistor bench's fit beside its deck ran the same `model/fit.py` to the same parameter file (build/i19, identical at tt and ss_cold). Both now take it through the same store. The transistor bench runs it on two jobs, so that it ends within the presets and the deck, and the model bench, which starts later in sign-off, takes it.
- **Tolerance.** The loop decks keep ngspice's trtol of 7, which XSPICE lowered to 1 (note on the loop decks' truncation tolerance). The transistor deck needs 26 to 32% less processor time.

A planted fault runs on a copy of the tree with the fault in a block, so its benches make their own presets and fit.

With the transistor, settling and model benches of ss_cold and ff_hot side by side (build/s1, schematic, load about 12), the model bench took the stored fit after waiting 20 minutes, because it started with the transistor run and not after it as in sign-off. The transistor runs took 22.9 and 24.6 minutes and the settling runs 25.1 and 28.7, of which 11.8 and 12.7 were the wait for the presets.

## The run of eaddd21

`.ci/run` on a clean clone of eaddd21 (`/tmp/ci2`), on the slower host, took 80 minutes and passed, over the 75 allowed. Every bench simulated the schematic, and the minutes below are wall time unless named otherwise. The loop configuration gave `SIGNOFF OPEN`: the spec checks took 52 minutes (3122 s) and failed only on rows of `signoff/pending`, and the three faults took 28 (1676 s) and were all caught. The DTC's configuration gave `SIGNOFF OPEN` as before, and `make test` passed (464 tests).

| Bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| transistor run (minutes) | 26.1 | 28.3 | 25.4 |
| its presets, made there (minutes) | 10.2 | 12.6 | 10.9 |
| its deck (wall minutes, processor minutes) | 15.9, 12.5 | 15.7, 12.3 | 14.5, 11.4 |
| settling run (minutes) | 26.6 | 29.0 | 23.8 |
| its wait for the presets (minutes) | 8.9 | 7.6 | 6.3 |
| model bench (minutes) | 20.8 | 22.0 | 1.6 |

The fit ran on two jobs beside each transistor deck and took about 24 minutes, and it ended before the deck at every corner. The model benches of tt and ss_cold started while the fit was running and waited for it. Every loop figure (schematic) matched the bench runs of the note on the loop decks' truncation tolerance to the digits printed (locked at every corner, 7.634 mW, 23, 29 and 23 settling cycles, step_error_pct 51.48, 12.40 and 35.39%).

At ss_cold the transistor run kept its bound by 1.7 minutes and the settling run by 1.0. Both lie on the critical path of presets and deck, which the sharing does not shorten. On this host the bound therefore holds only with the load of this run, and the item stays on `signoff/pending` as `loop_bench_minutes`.

## The run of b04948e, and two rehearsals

The CI run of b04948e, the code of eaddd21 with documents changed, exited 1 after 81 minutes (4844 s). The part of its log that is kept does not show the loop configuration's verdict (note on the loop phase's throughput). Two rehearsals on clean clones on this host followed, each stopped once its outcome was clear:

- **809bf41** (the fit's sampler decks at 28 ps, the fit at nice 2, `/tmp/ci3`, schematic): stopped 26 minutes into the loop phase, with the fits of tt and ss_cold still in their last sampler deck and the settling run at ss_cold on course for about 31 minutes.
- **ce38b15** (the fit's sampler decks at 28 ps, the settling deck at 20 ps, `/tmp/ci4`, schematic): the host ran slower than in the eaddd21 run (the vco bench took 12 to 19 minutes a corner against 9 to 15, and one settled oscillator run 2.22 processor minutes against 1.63), and the presets took 12.0, 15.9 and 13.9 minutes at tt, ss_cold and ff_hot. It was stopped with the transistor run at ss_cold on course for about 32 minutes.

The loop and settling benches' time-out was then set to 45 minutes, with their budget of 30 kept on `signoff/pending` and printed by `.ci/run`.

## The run of 51d565e

`.ci/run` on a clean clone of 51d565e (`/tmp/ci5`), on the slower host and again on a slow spell of it, with the fit's sampler decks at 28 ps, the settling deck at 20 ps and the loop benches' time-out at 45 minutes. Every figure is from the schematic, and the minutes are wall time. It took 75.3 minutes by the clock around it (`ci_minutes` printed 75, rounded down), over the 75 allowed by 0.3, and exited 0. The loop configuration's spec checks took 52 minutes (3144 s) and failed only on rows of `signoff/pending`, its three planted faults took 22 minutes (1311 s) against 28 and were all caught, and it gave `SIGNOFF OPEN`. The DTC configuration gave `SIGNOFF OPEN` as before, and `make test` passed (465 tests). The faults phase is shorter because the fit of the planted filter fault's model benches is shorter.

| Bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| transistor run (minutes) | 26.9 | 29.7 | 26.1 |
| its presets (minutes) | 12.1 | 15.9 | 12.8 |
| its deck (wall minutes, processor minutes) | 14.8, 12.1 | 13.8, 11.8 | 13.3, 10.9 |
| its fit beside it, on two jobs (minutes) | 22.6 | 24.1 | 21.5 |
| settling run (minutes) | 22.7 | 26.8 | 20.5 |
| its wait for the presets (minutes) | 8.9 | 10.6 | 7.7 |
| model bench (minutes) | 16.3 | 15.5 | 1.4 |

Every loop run kept its 30-minute budget, the transistor run at ss_cold by 0.3 minutes, so on this host the budget holds only just, and it stays on `signoff/pending`. The settling decks took 12.7 to 16.2 minutes against 17.5 to 21.3 in the run of eaddd21, for the same cycles (23, 29 and 23).
