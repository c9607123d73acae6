# Loop benches: the settling run and the transistor run

We judge the loop in two command benches that share `benches/loop.py`. Each one takes its own presets from short block runs at its corner, so the two run side by side on separate cores and neither waits for the other.

| Bench | Circuit | Rows |
| --- | --- | --- |
| `settle` | detector, DTC, comparator, helper, filter, edge flags, bias, regulator and logic as transistors and RTL; ring and divider behavioural | `lock_settling` |
| `loop` | the whole transistor top | `lock_typical`, `lock_corners`, `power`, `model_agreement` |
| `model` | `model/bench.py` | the model rows |

## Presets

Both benches start with the same presets.

- The band is searched on the oscillator alone (regulator, ring, an inv_2 pair and an output buffer on every node). The period is interpolated between the bands measured so far, and the search ends when two adjacent bands bracket the channel at 0.8 V. The slower of the two is kept, which is the fastest band that is not faster than the channel at vmid, as the sequencer chooses it. vctrl therefore lies at or above vmid. The kept band is then measured at 0.9 and 1.0 V, and a quadratic gives the tuning curve.
- One 150 ns run of the oscillator alone at the channel corrects the curve's offset and leaves a snapshot of every ring and regulator node. The short runs read high or low by up to 0.1% while the regulator recovers from the ring's start, and the settled run does not.
- The fit run is `pll_core` with only the filter left out and vctrl held by a source. It starts from the snapshot, so its ring runs on from where the settled run stopped. It gives the ring's frequency with every real load, the tap waveform, the window's delays from its ckp edges, and the DTC delay at codes 0, 64 and 127 with the DTC's real loads. The gain word is the reference period over the DTC step.
- The preset vctrl comes from the tuning curve moved by the fit run's frequency. The fit run is repeated once if that moves vctrl by more than 10 mV from where it ran.
- The regulator starts from its own operating point with a steady sink equal to the ring's measured current, so it needs no microseconds of settling.

## Settling run

The ring becomes `benches/behavioural/ring_model.sp`: a phase integrator whose frequency is the fitted tuning curve at this corner, and eight nodes that are limited sines with the fitted swing and 20 to 80% edge times, so the sampler's tap inverters see ring-like edges. The divider becomes part of `benches/behavioural/settle_logic.v`. Like the transistor divider, the ckn edge that ends a count arms the window and takes the modulus present then, and the window is ckp high while armed. Its opening and closing delays are the fit run's, less the bridges' own delay. The regulator stays, because the edge flags take their thresholds from vreg, and a steady sink stands for the ring.

The run starts on channel 13.9375 with the reference late by the chosen share of a VCO period (`--start-error`, 0.05 by default, the `settle_start` entry of `[vars]`). The ring's start phase is placed from the DTC delay that the fit run measured at the first code. The run lasts 1.5 times the settling time that `model/loop.py` gives for the same start under the same lock rule. The model's loop takes this run's own oscillator gain at the preset vctrl, and the detector gain and filter values that `model/fit.py` measured at the corner for the model bench (tt: 23.1 uC/s, 24.0 kOhm, 40.0 pF, 0.995 pF; ss_cold: 21.5 uC/s, 26.2 kOhm, 44.9 pF, 1.117 pF; ff_hot: 31.3 uC/s, 22.1 kOhm, 35.4 pF, 0.879 pF). The resistances are the fitted ones of the 20 kOhm filter scaled to the 24 kOhm one, whose resistor is the same device at a longer length. The settling bench does not run the fit itself, because the fit alone takes 11 to 12 processor minutes a corner, so these values must be updated when the fit's results move.

The lock rule (`pllmeas.settled_lock`) holds over the last 32 reference cycles:

- each DTC edge lies inside the divider's window, and the sampled ring edges between consecutive DTC edges equal the modulus issued,
- every sampled error lies within 5% of the VCO period,
- the mean error of the last 16 cycles lies within 0.5% of the period of the 16 before,
- the helper stays silent, and the mean frequency lies within 200 ppm.

`settle_ns` is the time from the first sampled edge to the end of the first 32-cycle span that meets the rule.

## Transistor run

The whole top starts from the snapshot (ring, plates and regulator) with vctrl and the filter's zero node at the preset. Its ring therefore runs as in the fit run, scaled from the fit run's frequency to the channel, and the first sampled reference edge is placed 0.02 of a period late on the fit run's window and ring edge, through the DTC delay measured at the first code. The run takes ten cycles, then the reference moves 0.03 of a period early, and the run goes on for 25 cycles. The step goes the other way from the start error, so the run shows corrections of both signs.

On all 35 cycles (36 samples) the window must hold the DTC edge, the divider clock's rising edges from each opening to the next must equal the modulus present at the opening, and the helper must stay silent (`pllmeas.step_lock`). The first ten samples must lie within 6% of the period of the detector's zero, which is where a straight line through held difference against sampled error crosses zero. Each of them beyond 0.5% must be followed by a correction of the opposite sign. The DTC step is 2% of the period, and its first-order shaped quantization moves the sampled error by up to that much from one cycle to the next, which hides the loop's own correction of about a sixth of the error. The correction is therefore the change of the error less the DTC's quantization, which is known for each code from the fit run's delays.

`power_mw` is the mean supply power over the 35 cycles. The model comparison runs `model/fit.py` at the corner and `model/step.py` from the run's own vctrl and zero-node voltages, with the start phase and frequency offset fitted by least squares to the ten cycles before the step. `step_error_pct` is `model/agreement.py` on the 25 corrections after it.

## Run time

Each ngspice run logs its wall and processor minutes, time points and Newton iterations, and the benches print `run_minutes` and `processor_minutes`. The logic prints each reference edge, and the bench writes every fifth one to `progress.log` in its run folder.

### Where the time goes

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
