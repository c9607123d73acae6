# Model: the kick's timing and the load on vctrl

The model delivers each sampler pulse as one packet of charge onto C2, and the agreement fit of the loop bench compares the model's cycles with the transistors' on two factors, the proportional gain and the kick's time constant (R times C2). Two of the model's values behind that time constant did not follow the circuit, and the loop bench read the pulse's step across the pulse itself at ss_cold. All three are changed here. Every figure below is from the schematic.

## Changes

- **Pulse lines.** The loop bench reads each pulse's step from two lines fitted to vctrl. The later line ran from 4.5 to 7.5 ns after the DTC edge, which starts inside the pulse at ss_cold (it runs on to about 4.7 ns there). It now runs from 6.0 to 8.2 ns, clear of the pulse at every corner. The ring's frequency after the first pulse, which the lock rule takes, now also starts at 6.0 ns.
- **Pulse delay.** The models delivered the charge 1.5 ns after the DTC edge at every corner. The sampler decks of the fit now give `pulse_delay` as the slope of each cycle's first moment of output current (in time from its DTC edge) against its charge, over the fine offsets. A charge that every cycle carries alike, such as the injection at the clock edges, moves only the intercept. A plain centroid of each cycle moved from 2.5 to 6.8 ns with the error at ss_cold for that reason, on the sampler decks of main's model bench (`build/model_ss_cold` of the work on the detector curve). `model/loop.py`, `model/agreement.py` and `model/sampler.sv` take the delay from the parameter set.
- **Load on vctrl.** The filter part measures C2 on the filter alone. The top also hangs the ring's tuning devices, the sampler's output, the helper's output, the flag block's inputs and a 10 fF wiring capacitor on vctrl. The ring run of the fit already drives vctrl from a source with the ring, sampler and flags on it, so the 700 MHz band's ramp gives their load from the source's charge, averaged over each ring cycle. A short AC run adds the helper and the wiring. Both are read at the model's lock vctrl and written as `vctrl_load_capacitance`, which the models add to `filter_c2`.

| Figure (model bench, run folder `build/m_CORNER`) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| pulse delay (ns) | 2.290 | 4.161 | 1.330 |
| load of the ring run at the lock vctrl (fF) | 100.5 | 100.9 | 102.0 |
| helper and wiring (fF) | 19.1 | 16.5 | 15.8 |
| `vctrl_load_capacitance` (fF), share of C2 | 119.6, 12.0% | 117.4, 10.5% | 117.8, 13.4% |
| C2 and load (fF) | 1114 | 1235 | 997 |
| capacitance on vctrl from the loop's charge balance (fF) | 1135 | 1226, 1228 | 1036, 1032 |

The last row is from the transistor runs tr2 and tr3, as the note on the model's detector curve gives it. The fit's total lies within 2% of it at tt and ss_cold and 3.6% below it at ff_hot. We did not trace the rest. An AC run of the flag block alone at 0.85 V and tt read 10.7 fF at 1 MHz and 23 fF at 100 MHz, because of its preamplifiers' Miller gain, so the figure depends on the time scale on which it is read. The ring's load was 88 to 109 fF over 0.45 to 1.15 V at tt, and the model takes one value for every channel.

## Model bench

`signoff sim signoff/skystrobe.toml model --corner CORNER`, run one at a time, run folders `build/m_CORNER` (model, on the schematic fit). The columns marked main are the runs named in the note on the model's detector curve (new deck, `build/model_CORNER` of that work).

| Row or figure | tt, main | tt | ss_cold, main | ss_cold | ff_hot, main | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| bandwidth (MHz, 1 to 4) | 2.44 to 2.51 | 2.49 to 2.55 | 1.01 to 1.95 | 1.036 to 2.02 | 2.30 to 2.46 | 2.34 to 2.49 |
| peaking (dB, 2 or less) | 0.67 to 0.68 | 0.69 to 0.70 | 0.68 to 1.07 | 0.71 to 1.10 | 0.78 to 0.82 | 0.80 to 0.83 |
| fractional spur, worst (dBc, -35 or less) | -38.6 | -38.6 | -45.6 | -45.4 | -51.0 | -50.9 |
| cold starts locked | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| cycles to settle, early and late | 37, 36 | 37, 37 | 37, 39 | 37, 39 | 35, 38 | 35, 37 |
| fit minutes, wall and processor | 5.1, 10.7 | 4.0, 8.2 | 7.3, 14.1 | 3.7, 7.5 | 5.4, 10.9 | 5.5, 10.8 |
| bench minutes | 5.7 | 4.5 | 8.0 | 4.3 | 6.1 | 6.0 |

Every row is met at every corner. The bandwidth at 450 MHz at ss_cold now reads 1.036 MHz against its lower limit of 1 MHz (1.014 MHz before). In the linear model the load and the pulse delay each raised it by about 1% there (1.024 and 1.025 MHz alone, 1.036 MHz together), with the peaking up by 0.01 dB each. The margin remains smaller than what the simulator's tolerance has moved the detector's gain by (see the note on the model's detector curve).

The new measurements add one AC run of under a second and one saved column of the ring run. The differences in fit minutes between the columns come from the load of the shared machine, which ran other benches beside these.

## Model agreement

`python3 model/agreement.py PARAMS RUN` on the existing transistor runs. Before is the parameter set of main's model bench at the same corner, read with a pulse delay of 1.5 ns and no load (as the model then took them). After is `build/m_CORNER/spec/model/CORNER/params.txt`. The runs were made with the bench's old pulse lines. The agreement fit reads only the sampled errors, the cycle frequencies and the start state, none of which the pulse lines touch, but the charges and the lock rule's figures in those files are the old reading.

| Run | Before: step_error_pct (gain, tau factor), residual ps | After |
| --- | --- | --- |
| tr2_tt | 19.7 (1.197, 1.196), 0.54 | 19.4 (1.194, 1.032), 0.56 |
| ps5_tt | 30.7 (1.023, 1.307), 0.33 | 12.9 (1.019, 1.129), 0.35 |
| tr2_ss | 243.7 (2.207, 3.437), 1.97 | 178.7 (2.106, 2.787), 2.38 |
| tr3_ss | 58.0 (1.347, 1.580), 1.94 | 31.4 (1.314, 1.296), 2.21 |
| ps5_ss_cold | 19.5 (0.805, 0.998), 0.15 | 20.2 (0.798, 0.813), 0.15 |
| tr2_ff | 76.6 (0.603, 0.234), 1.08 | 79.1 (0.603, 0.209), 1.08 |
| tr3_ff | 15.6 (0.844, 0.858), 0.19 | 23.7 (0.844, 0.763), 0.19 |
| ps5_ff_hot | 20.2 (0.883, 1.202), 0.19 | 11.6 (0.884, 1.068), 0.19 |

tr2 and tr3 are the runs of the note on the loop's transistor run (`build/tr2_CORNER/spec/loop/CORNER`, `build/tr3_ss`, `build/tr3_ff` of that work), and ps5 the runs of the loop bench with the reworked presets (`build/ps5_CORNER/spec/loop/CORNER` of that work). The tr2 runs at ss_cold and ff_hot carry the ring's drift with the loop held off, and the model does not follow it.

Taken one at a time on ps5, the load moved the tau factor by -0.14 at tt, -0.10 at ss_cold and -0.14 at ff_hot, and the pulse delay by -0.04, -0.10 and +0.01. The gain factor hardly moves with either. Where the tau factor was near 1 or below (ps5_ss_cold, tr3_ff) the changes take it further below, and the gain factor, which they do not touch, decides the row at ss_cold (0.80). The gain factor is the detector, R and the ring together. The model reads the detector's curve at its own lock vctrl, 75 mV below the run's at ss_cold, where the curve's slope was 12% above the loop's (see the note on the model's detector curve), and the ring's gain from its own tuning curves.

## Transistor bench at ss_cold

`signoff sim signoff/skystrobe.toml loop --corner ss_cold`, run folder `build/a_ss_cold` (schematic, with the bench's own model fit beside the deck). The bench is otherwise main's, with its presets.

| Figure | a_ss_cold |
| --- | --- |
| locked, window and count misses, helper cycles, wrong-sign charges | 1, 0, 0, 0, 0 |
| band, preset vctrl (V), ring before the first pulse (ppm) | 3, 0.9359, +53 |
| detector zero (% of the period), charge slope (mV per %) | -0.15, -0.276 |
| first error, mean of the last three (%) | +5.22, +0.52 |
| first response (ppm) | -412 |
| power (mW) | 6.17 |
| step_error_pct (gain, tau factor) | 14.3 (1.052, 1.143) |
| fit residual (ps, ppm) | 0.98, 36.7 |
| cosim reversals, replay differences | 0, 0 |
| run minutes, processor minutes | 13.2, 26.0 |
| model fit beside the deck, minutes on one job | 10.85 (vctrl load 1 s) |

The rows lock_typical, lock_corners, power and model_agreement are met. On the same run and the same fit, the model with the pulse at 1.5 ns and no load reads 39.3% (1.067, 1.393), which is the figure of the sign-off run on main at ss_cold. The load alone gives 26.1% and the pulse delay alone 26.3%.

## Band choice

The model's band rule and the loop bench's presets chose band 7 against 8 at tt and band 2 against 3 at ss_cold. The logic's band search (`rtl/pll_sequencer.sv`, the logic document's Band search section) keeps the fastest band whose count at the preset level does not exceed the target, with the filter preset at the bias block's vmid. The model's rule is the same, at `filter_vmid` (0.794, 0.754 and 0.834 V). The presets use the same rule, but at a fixed 0.8 V.

The choice differs mainly because the two band tables differ. At the same band and vctrl the fit's ring reads slower than the presets' oscillator runs: band 7 at 0.8 V at tt 688.9 against 697.7 MHz (1.3%), band 2 at 0.8 V at ss_cold 686.7 against 700.7 MHz (2.0%), band 12 at ff_hot 696.4 against 700.8 MHz (0.6%), and at the presets' settled points 1.0%, 1.7% and 0.6%. The transistor runs side with the presets, because their ring ran within 400 ppm of the channel at the presets' band and vctrl. With the presets' frequencies at the bias block's vmid, band 7 at tt lies about 0.04% below the channel and band 2 at ss_cold about 0.15% above it, both well inside the search's count resolution of about 0.4%. So the model does not depart from the logic in its rule, and no change was made to it. It departs in its band table, which the fit's ring run gives, and we did not trace why that run reads slower than the presets' runs. The presets' fixed 0.8 V in place of the bias block's vmid is a departure of their own.

Both departures were later removed. The fit's ring runs now start their open band plates in place, which brought the band table within 0.1% of the presets' runs, and the presets search the band at the bias block's vmid (note on the fit's band plates).

## Not done

- The transistor bench with the new pulse lines was run once, at ss_cold only. The tt and ff_hot benches and a sign-off run were not made.
- During its presets the bench ran three oscillator runs beside the model fit, four processes for about a minute.
- The model takes one curve, one pulse delay and one load for every channel.
- The band tables of the fit and of the presets were not reconciled.
