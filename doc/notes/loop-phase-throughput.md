# The loop phase's throughput on the slower host

## Fault

The CI run of b04948e, on the slower host of the runs of 4249195 and eaddd21, exited 1 after 81 minutes (4844 s). b04948e changed only documents against eaddd21, whose CI run on the same kind of host had passed in 80 minutes with its ss_cold loop runs 1.7 and 1.0 minutes inside their 30-minute bound. The part of that run's log that is kept shows the DTC configuration's `SIGNOFF OPEN`, `make test` passing and `signoff/pending`, but not the loop configuration's verdict, so the failing check is not known from the log. A loop or settling run past its bound is the likeliest cause; this is an inference, not a reading.

## Cause

The loop phase of sign-off (the transistor, settling and model benches of three corners, from about 9 to 43 minutes into the spec checks) is bound by the machine's throughput, not by any one chain of runs.

The presets' band-0 deck (`band0.sp`, 30 ns, schematic, from the eaddd21 CI run's transistor run at tt) was run 1, 4, 8 and 16 times at once on this 8-core host:

| Runs at once | Processor seconds a run | Wall seconds a run |
| --- | --- | --- |
| 1 | 11.9 | 12.0 |
| 4 | 17.4 | 17.6 |
| 8 | 25.9 | 26.3 |
| 16 | 25.8 | 51.7 |

Each run slows as more run beside it, so eight at once deliver the work of about 3.7 lone runs, and sixteen no more. The loop phase holds more than eight runs throughout. Its work a corner in the eaddd21 CI run (schematic), in processor minutes at that load, was about 20 to 28 for the model fit, 13 for the presets, 11.4 to 12.5 for the transistor deck and 18 for the settling deck (ss_cold), so three corners need about the whole phase at full throughput. Giving the decks priority over the fit would only move the wait to the end of the transistor run, which needs the fit for its model comparison. Only less work, or a shorter chain of runs before a deck, helps.

The three sampler decks are 62% of the fit's simulated time (`sampler_0` to `sampler_2` took 1445 of 2306 deck seconds at ss_cold), and every one of their points was set by the 14 ps maximum step, through the quiet half of each reference cycle as well.

## Fix

- **Sampler decks at 28 ps.** The fit's sampler decks now take a 28 ps maximum step. The decks of the eaddd21 CI run were rerun at the larger step (schematic, the CI run's own decks rerun in scratch folders outside the project, six runs at once for the timings):

  | Corner, decks | Processor seconds, 14 → 28 ps | Charge against the 14 ps curve at the same offset, rms and largest | Held difference, largest | Zero of the curve | Signs changed |
  | --- | --- | --- | --- | --- | --- |
  | tt, middle deck | 316 → 223 | 0.016, 0.032 fC | 0.46 mV | 23.23 → 22.90 ps | 0 |
  | ff_hot, middle deck | 308 → 215 | 0.016, 0.028 fC | 0.59 mV | -1.18 → -1.78 ps | 0 |
  | ss_cold, all three decks | | 0.026, 0.069 fC | 2.49 mV | -4.37 → -4.23 ps | 0 |

  At ss_cold the outer decks' DTC edges came about 3 ps earlier at 28 ps, and their charges moved with them along the same curve. For scale, reltol 1e-3 in place of 1e-4 at 14 ps moved the curve by 0.018 to 0.025 fC rms and the zero by 0.12 to 0.18 ps (tt and ss_cold, middle deck). At 40 ps the middle decks' charges moved by 0.027 and 0.029 fC rms and the zeros by 0.70 and 0.84 ps, about twice as far, so 28 ps was taken.
- **Settling deck at 20 ps.** With the same presets at ss_cold (scratch runs s14 and s20 of a clone of b04948e, schematic) the settling run stopped on the same cycle (29), with the same mean sampled error (-0.848%), the same window delays to 0.01 ps and a worst sampled error of -2.12% against -2.16%, and the deck needed 19% less processor time a nanosecond (1.06 against 1.31 s/ns). The first sampled error moved from 5.10 to 5.35% of a period, and the held voltage at the end by 0.84 mV. The note on the loop's two runs asked of a change to the loop decks a 20% saving with every edge within 0.2% of a period and every held voltage within 1 mV. This change misses that by 0.8% of saving and, at the first sample alone, by 0.05% of a period. It is taken because the settling run's ring is behavioural and smooth, every later sample and the lock verdict are unchanged, and the settling run at ss_cold came within a minute of its 30-minute budget without it. The presets keep the transistor ring's 14 ps.
- **Time-out.** The two rehearsals below show that the host's speed varies by a third from run to run, and that even with these cuts the ss_cold runs can need more than 30 minutes in CI. The loop and settling benches' time-out is now 45 minutes, so that such a run still gives its lock, power and settling figures, `.ci/run` prints every loop run's minutes against the 30, and the runs over 30 stand on `signoff/pending` as `loop_bench_minutes`. The budget itself is unchanged.
- **Presets' key.** The loop bench's `--max-step` changes the presets' decks, so the step is now part of the presets' key in the store.

## Tried and not taken

- **Band search in one round.** The estimate between the probes of bands 0, 31 and 63 lay 1.2 to 1.8 bands above the slower band of the bracket at every corner (tt 8.54 for band 7, ss_cold 3.76 for band 2, ff_hot 14.24 for band 13, eaddd21 CI run), and the search took three more rounds. Running three bands reaching down from the estimate in one round started each at the regulator state of that estimate. At ss_cold band 2 then read 701.823 MHz where it had read 696.080 when probed from the currents of bands 3 and 4, so the search kept band 3 and a preset of 0.934 V in place of band 2 at 0.786 V (scratch run of d5b124c, schematic). A 30 ns probe still drifts by about 3000 ppm between its last two 10 ns, and its reading follows the regulator's start, so the search keeps its rounds.

- **reltol 1e-3 in the sampler decks.** The decks kept their points (25659 against 25975 at ss_cold), because the maximum step sets them, and the deck at ff_hot failed again.
- **Settling deck at 28 ps.** The run needed 31 cycles and the worst sampled error went from -2.16 to -3.57%.

- **The fit behind the decks.** A CI rehearsal on a clean clone of 809bf41 ran the transistor run's fit at a nice value of 2, so that the presets and decks would get a larger share while the machine was full. It was stopped 26 minutes into the loop phase. The transistor decks ran no faster (15.1 minutes at tt against 15.9), every run slowing as much from the runs beside it whatever their share; the fits of tt and ss_cold were still in their last sampler deck after 26 and 25 minutes; and the settling run at ss_cold had waited 9.5 minutes for its presets and reached cycle 15 after 20.7 minutes, on course for about 31. The nice value was taken out.

## Runs after the fix

In the whole fit the larger step reads the detector's gain 0.7, 4.1 and 1.6% lower at tt, ss_cold and ff_hot (0.0287, 0.0235 and 0.0310 fC/ps against 0.0289, 0.0245 and 0.0315 in the CI run of eaddd21), more than the comparison of single decks above suggests, because the fine offsets' slope takes the small shifts of both ends. The model's rows stay met: peaking 0.96 dB at worst against 0.93 and the worst fractional spur -39.0 dBc as before, and `model_agreement` moved from 51.48, 12.40 and 35.39% to 49.26, 13.35 and 34.37% (schematic, CI run of 51d565e).

A CI rehearsal of ce38b15 (the sampler decks at 28 ps and the settling deck at 20 ps, 30-minute time-out, `/tmp/ci4`) ran on a slower spell of the host: the vco bench took 12 to 19 minutes a corner against 9 to 15 in the run of eaddd21 and the presets 12.0, 15.9 and 13.9 minutes, and it was stopped with the transistor run at ss_cold on course for about 32 minutes. The time-out of 45 minutes followed.
