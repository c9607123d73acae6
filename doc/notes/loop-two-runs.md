# Loop benches: the settling run and the transistor run

We judge the closed loop in two command benches that share their presets, and the model bench compares the model with the transistors' step. Each loop bench takes its own presets from short block runs at its corner, so the two run side by side and neither waits for the other. `benches/loop.py` is the entry of all three.

| Bench | Circuit | Rows | Code |
| --- | --- | --- | --- |
| `loop` | the whole transistor top for ten reference cycles | `lock_typical`, `lock_corners`, `power`, `model_agreement` | `benches/transistor.py`, `benches/cycles.py` |
| `settle` | the top with a behavioural ring and divider, until the 16-cycle lock rule holds or 38 cycles | `lock_settling` | `benches/settle.py`, `benches/settlemeas.py` |
| `model` | the model fitted at the corner | the model rows | `model/bench.py` |

Presets (`benches/presets.py`, `benches/ringstart.py`), the deck parts and the ngspice runner (`benches/loopdeck.py`) and the lock rules (`pllmeas.loop_lock` and `pllmeas.settled_lock`) are shared. The note on the loop's transistor run and the note on the settling run describe each bench, its measurements and its runs. The logic in both decks runs in `d_cosim`, and both benches print its time reversals and replay it alone in Icarus (the note on the co-simulation replay).

## Results

Both benches lock at tt, ss_cold and ff_hot on the schematic, with no window, count or helper miss, no co-simulation reversal and no replay difference. The transistor runs are `build/w_CORNER/spec/loop/CORNER` and the settling runs `build/ws_CORNER`, the six run side by side with `signoff sim` on eight cores.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| band, preset vctrl (V) | 7, 0.800 | 2, 0.785 | 13, 0.845 |
| transistor run: locked, power (mW) | 1, 7.63 | 1, 6.07 | 1, 9.97 |
| transistor run: step_error_pct (gain, tau factor) | 14.9 (1.149, 1.032) | 14.0 (1.037, 0.860) | 23.9 (0.966, 1.239) |
| transistor run: run and processor minutes | 13.4, 21.8 | 14.1, 23.3 | 12.6, 20.7 |
| transistor run: deck processor seconds a ns | 2.04 | 2.06 | 1.74 |
| settling run: locked, cycles | 1, 23 | 1, 29 | 1, 23 |
| settling run: worst error of the last 16 cycles (% of the period) | +2.70 | -2.13 | -2.45 |
| settling run: run minutes, presets minutes | 11.8, 4.58 | 13.7, 5.59 | 12.2, 5.00 |
| settling run: deck processor seconds a ns | 0.78 | 0.72 | 0.78 |

`model_agreement` misses at ff_hot, and the note on the loop's transistor run gives what is known of it. The settling run's presets went over their 5 minutes at ss_cold on the fully loaded machine. Every other row and bound of the two benches is met. The figures of the sign-off run are in the README.

## Attempts

| Step | Transistor run | Settling run |
| --- | --- | --- |
| the plan's first runs (35 cycles, divider in the co-simulation), 90-minute bound | 82 to 85 minutes a corner, not locked at tt and ss_cold (build/main/loop-CORNER) | 61 to 70 minutes of ngspice a corner, void from time reversals (build/main/settle-CORNER) |
| ten cycles, model fit in its own process, modulator started from its own sequence | 12.3 to 15.2 minutes, locked at every corner (build/tr2_CORNER) | |
| edge flags from three resistors, divider and window outside the co-simulation, stop at lock | | 10.1 to 16.1 minutes, locked at every corner (build/st3 to st5) |
| sign-off run of `.ci/run` on 6e4e3a1 (47 minutes in all) | locked at every corner within the 30-minute bound, `model_agreement` 22.4 to 39.3% | locked at every corner within the bound |
| presets at the final vctrl | 10.3 to 14.1 minutes (build/ps7_CORNER) | 7.6 to 13.7 minutes (build/ps7s*) |
| the model's pulse delay and load on vctrl | 14.0 to 17.5 minutes (build/v_CORNER) | |
| the fit's band plates in place, the band searched at vmid, six benches side by side | 12.6 to 14.1 minutes (build/w_CORNER) | 11.8 to 13.7 minutes (build/ws_CORNER) |

The transistor and settling notes list every run in between. The profile below explains the first row and set the cuts of the rows after it.

## Where the time went before the cuts

The profile below was taken on the earlier decks (a transistor run of 35 cycles, the divider inside the co-simulation and a ladder of 31 poly resistors in the edge flags). It set the cuts that the two runs now make: ten transistor cycles with the model fit in its own process, a settling run that stops at lock, the edge flags from three resistors, the divider and window as XSPICE events outside the co-simulation, and presets run side by side.

We took the decks of one tt run (build/speed/base, schematic) and cut them short: the fit deck to 33 ns, the transistor deck to 50 ns and the settling deck to 45 ns, with the vectors under comparison added to the saved ones. The run folders are under build/speed/exp and every figure below is from the schematic.

The fit deck takes 53.8 ms of processor a time point in the transient (fit_base, 53.3 ms in the repeat fit_base2). Every step is at the 14 ps maximum, with 4.4 Newton iterations a point and no rejected points. Device evaluation takes 79% of that time, factoring 8%, solving 2.5%, the truncation error 3% and the rest 8%. The operating point comes first and costs 27 s, because the direct Newton solve fails and dynamic gmin stepping takes 595 iterations. Together with 9 s of parsing and expansion, this is why the bench logs 64 ms a point for the 62 ns fit run (4.75 processor minutes, 55.8 ms a point in its transient alone). In the full transistor run the operating point is about 1% of the time.

The settling deck keeps about 70% of the circuit equations (4892 against 7181) and takes 35.5 ms a point with 3.7 iterations a point (settle_base). It runs 13% more points than the 14 ps maximum gives, most of them caused by the logic's events.

Every device is evaluated at every iteration, whether it switches or not, so a block costs roughly its share of the devices. The kit's poly resistors cost more than their number suggests, because their body resistance depends on the terminal and substrate voltages and is evaluated as a behavioural expression. With all 61 of them replaced by linear resistors, the fit deck's transient took 16% less time at the same iterations (fit_linres). The table gives the transient time saved when one block is left out of the fit deck. These decks were made only to measure.

| Block left out | Transient time saved | Run |
| --- | --- | --- |
| sampler | 26% | drop_sampler |
| divider | 18% | drop_divider |
| edge flags (31 poly resistors in the ladder) | 15% | drop_flags |
| output buffers and ring dummies | 11% | drop_outbuf |
| helper | 11% | drop_helper |
| kit logic buffers, replaced by 1 Ohm | 8% | drop_buffers |
| DTC | 5% | drop_dtc |
| comparator | 4% | drop_strongarm |

The logic in d_cosim and its bridges cost little evaluation time, but they add time points and rejected steps around the logic's events. With the logic's outputs held by constant sources, the transistor deck ran 3602 time points in place of 3943, of which 229 had been rejected, and its transient took 5% less time (loop_base, loop_const). In the settling deck, where the behavioural divider takes every ckp and ckn edge, the same change saved 10% of the points and 14% of the time (settle_base, settle_const).

What we tried, at tt:

| Change | Result |
| --- | --- |
| KLU in place of Sparse 1.3, whole top, 25 ns | factor and solve 27.6 s down to 16.7 s of 117 s, kept |
| 28 ps maximum step against 14 ps, whole top, 7 cycles | 18% more time points (more rejected), and the sampled error 1% of a period apart at the first sample and 2.7% by the seventh, so 14 ps stays |
| 28 ps against 14 ps, settling deck, 6 ns | 12% fewer iterations; not adopted without a held-voltage comparison |
| regulator started from its operating point at the ring's current | the start transient fell from about 2 mV on vreg to a few hundred microvolts |
| ring, plates and regulator started from a settled snapshot | the fit run and the whole top run steady from their first cycle |
| saved vectors cut to those the analysis reads | kept |
| bypass of devices whose voltages have not moved (`bypass=1`), fit deck 33 ns | 10% less time a point, but the ring edges 1.5% of a period and the idle sampler's held node 48 mV from the base (fit_bypass). On the oscillator alone it saved 38%, and the ring drifted 11% of a period in 29 cycles while vreg moved 10 mV (osc_bypass against osc_base, the band 0 deck). Not used |
| vntol 10 uV and abstol 0.1 nA | the same edges and held voltages (4 uV), 4.30 against 4.39 iterations a point, and 6% and then 1.5% less time in two runs (fit_vntol, fit_vntol2), so about 2%. Not used |
| reltol 2e-3 | 4.34 iterations a point, no gain (fit_reltol2) |
| Gear, second order | no gain, and the ring edges 3.7% of a period apart (fit_gear) |
| trtol 1 with a 28 ps maximum step | 28% more time points, 925 of them rejected, 24% more time, and the ring edges 1.2% of a period apart (fit_trtol1_28p) |
| d_cosim output delay 100 ps against 10 ps, transistor deck 50 ns | the same time points and rejected points (3937 and 228 against 3943 and 229), no gain (loop_delay100) |
| saved vectors cut from 25 to 6, transistor deck 50 ns | the same points, iterations and results, no gain (loop_fewsaves) |
| operating point straight to gmin stepping (`noopiter`), fit deck | 494 against 595 iterations and 25 s against 27.5 s, the same results, under 1% of the fit run (fit_noopiter) |

The processor time of device evaluation varied by up to 10% between runs with the same time points and iterations, so we judged small gains by those counts.

A change is adopted only if it saves at least 20% of the processor time a point while every compared edge (ring, window and DTC) stays within 0.2% of a period of the base and every held voltage within 1 mV. None of the changes above does, so the benches keep trapezoidal integration, a 14 ps maximum step, KLU and the default tolerances. At the rates of the short decks (4.2 processor seconds a nanosecond for the transistor deck and 2.9 for the settling deck), the transistor run of 743 ns needs about 52 processor minutes at tt and the settling run of 1325 ns about 63, against the 55 and 50 minutes of earlier full runs. With 8 to 10 minutes of presets each, neither bench meets 30 minutes a corner on one core.
