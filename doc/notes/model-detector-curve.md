# Model: the detector curve as the loop sees it

The model takes the detector's charge against the DTC edge's offset from the sampled ring edge (`smp_offset`, `smp_charge`, `smp_held`) from the fit's sampler deck. The transistor runs of the loop bench showed that this curve was not the charge that the detector gives in the loop. At ss_cold its zero lay 1.7% of a period from the loop's, and at every corner it missed the loop's charges by 0.25 to 0.76 fC rms. We traced the difference to four things in the deck, one run at a time, and the deck now measures the detector as the loop drives it. Every figure below is from the schematic.

## The loop's charge per pulse

The loop bench gives the step of vctrl across each pulse, from lines fitted to vctrl from 3.5 to 0.5 ns before the DTC edge and from 4.5 to 7.5 ns after it. The pulse's middle comes 2.4 ns after the DTC edge at tt, 4.2 ns at ss_cold and 1.4 ns at ff_hot (the d3 decks below), and at ss_cold the pulse runs on to about 4.7 ns. The later line therefore starts inside the pulse at ss_cold. Read that way, the four cycles of tr2_ss and tr3_ss from +6.7 to +22.5 ps of error gave steps of -0.014 to +0.009 mV and looked like a dead zone. We read the steps again from the saved `loop.txt` of each run, with the later line from 6.0 to 8.2 ns, which is clear of the pulse at every corner.

A step is the charge over the whole capacitance on vctrl, which is C2 and also the gates of the ring's tuning devices, the flags' inputs and the wires. For each run we fitted that capacitance and a constant charge per cycle to the charge balance of every cycle (the charge that flows through R into C1 against the step of vctrl over the cycle, net of the pulse's step). The loop's charge per pulse is the step times that capacitance.

| Run | tr2_tt | tr2_ss | tr3_ss | tr2_ff | tr3_ff |
| --- | --- | --- | --- | --- | --- |
| capacitance on vctrl (fF) | 1135 | 1226 | 1228 | 1036 | 1032 |
| C2 of the filter fit (fF) | 995 | 1118 | 1118 | 879 | 879 |
| other charge per cycle (fC) | 0.010 | 0.009 | 0.000 | 0.013 | 0.008 |
| charge slope (fC per % of the period), zero (%) | -0.347, +0.73 | -0.324, -0.40 | -0.309, -0.41 | -0.439, -0.17 | -0.434, -0.19 |

The run folders are `build/tr2_CORNER/spec/loop/CORNER`, `build/tr3_ss` and `build/tr3_ff` of the transistor run, described in the note on the loop's transistor run. Slopes and zeros are straight lines over each run's ten errors. The comparisons below use the charges of tr2 at tt and of tr2 and tr3 together at the other two corners.

## Causes

We ran the fit's sampler deck with one change at a time, at each corner, on the ring results of the fit (run folders `build/ana/x_CORNER_TAG`). Each curve is read at the loop's own errors and compared with the loop's charges there. Each row keeps the changes of the rows above it.

| Deck | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| the fit's deck (e0) | -0.370, +0.26, 0.25 | -0.370, -2.16, 0.76 | -0.449, +0.46, 0.26 |
| maximum step 14 ps in place of 50 ps (e1_step14) | -0.378, +0.31, 0.26 | -0.360, -2.22, 0.74 | -0.475, -0.04, 0.07 |
| output at the loop's vctrl in place of 0.8 V (f1) | -0.352, -0.07, 0.30 | -0.319, -1.82, 0.48 | -0.459, -0.61, 0.26 |
| cycle of 14 ring periods in place of 6 (f2, f2h at ff_hot) | -0.351, +0.08, 0.24 | -0.318, -1.62, 0.42 | -0.456, -0.52, 0.22 |
| the DTC's own edge in place of a kit buf_4 (d3) | -0.365, +0.95, 0.035 | -0.331, -0.19, 0.089 | -0.449, -0.18, 0.044 |
| the loop | -0.347, +0.73 | -0.318, -0.42 | -0.436, -0.18 |

Each cell gives the slope in fC per % of the period, the zero in % of the period and the rms difference from the loop's charges in fC. The loop's vctrl is 0.889 V at tt, 0.935 V at ss_cold and 0.845 V at ff_hot. The DTC decks run at code 32 from a 50 MHz reference. The f2 deck at ff_hot stopped with a time step too small twice, so f2h (smp high for 7.3 ns in place of 10 ns) stands in for it.

- **DTC edge.** This is the largest cause at every corner. The kit buf_4 gave refd a 20-80% rise of 112, 156 and 107 ps at tt, ss_cold and ff_hot with the sampler's, comparator's and helper's loads, while the DTC gives 60, 73 and 55 ps there, the same as in the loop (59.6, 72.8 and 54.8 ps). The inverters at smp switch at their own threshold, not at half supply, where the offset is read, so the slower edge moved the sampling instant. It moved the zero by 0.87, 1.43 and 0.34% of the period.
- **vctrl.** The output's level moved the zero by -0.38, +0.40 and -0.57% between 0.8 V and the loop's vctrl, and the slope by 3 to 11%.
- **Cycle.** Six ring periods (8.6 ns, smp high for 4.3 ns) in place of a reference period moved the zero by 0.09 to 0.20%. At ss_cold, with the output at 0.935 V and every cycle at an offset of 67.5 ps, the transconductor's tail bias sat 0.76 mV and the follower's output 0.19 mV higher at six periods, and the charge was 0.048 fC more negative (`build/ana/x_ss_cold_p6probe` against `p14probe`). smp high for 4.3 ns in place of 10 ns at 14 periods changed the charge by 0.001 fC (`p14h43probe`), so it is the length of the cycle that counts, and the pulse is not cut short.
- **Time step.** At a 50 ps maximum step the DTC's edge came 14 ps later than at 14 ps (tt, `d1` against `d3`), and the charge jumped by up to 0.5 fC between neighbouring offsets near the zero. On the kit buffer's edge the step alone moved the zero by +0.05, -0.06 and -0.50%, and the DTC deck at 50 ps gave an rms of 0.14 fC at every corner against 0.035 to 0.089 fC at 14 ps.

These made no difference beyond 0.05% of the period in the zero, at ss_cold on the fit's deck at 50 ps: the real filter on the output in place of the held source (e7_filter), the whole helper in place of its input gates (e8_helper), taps replayed over the whole run in place of bursts (e5_cont) and smp high for 7.3 ns in place of 10 ns (e4_p14h7). On the new deck, taps replayed over the whole run at tt (r_cont14) moved the zero by -0.26% and the slope by 3%, which is within the new deck's spread against the loop, at 1.8 times the run time, so the bursts were kept. Code 100 in place of 32 at ss_cold (d3c100), whose shorter refd pulse would be the first to cut the charge pulse, changed the zero by 0.01% and the slope by 0.6%.

We did not run the window's real edges from the divider or the sampler's enable and bias from the real blocks. The loop's window lies within 9 ps of the fit's at every corner and 325 ps or more from the zero, and the new deck already agrees with the loop's charges within the precision of the loop's steps.

## Change

The sampler deck (`model/fit_detector.py`) now:

- drives smp with the DTC itself at code 32, launched through the top's reference buffer by a 50 MHz reference, so that each cycle lasts a reference period,
- places each reference edge from the DTC run's delay at that code, so the sampler waits for the DTC run,
- holds the output at the vctrl where the model locks on 696.875 MHz by its own band rule, so the sampler also waits for the tuning run and the filter,
- runs at the loop's maximum step of 14 ps, with reltol at 1e-4 (see below),
- places its fine offsets within 48 ps of the sampled edge in place of 30 ps, so that the model's gain span of 2% of a period about the zero stays on fine points (the zero lies at 20 ps at tt),
- opens or closes the window 150 ps beyond a DTC edge that lies within 150 ps of a window edge or beyond it (see below),
- shares its offsets between three decks, each with two warm-up cycles, which run side by side on the model bench's three jobs.

With the sampler waiting for the tuning run, the window run that let it start early had no use and was taken out of `model/fit.py`.

At the model's own lock, 0.840 V at tt and 0.860 V at ss_cold against the loop's 0.889 and 0.935 V, the new deck's slope is 9 and 12% above the loop's and its rms difference 0.057 and 0.152 fC (d3m). The model's band rule and the loop bench's presets chose band 7 against 8 at tt and band 2 against 3 at ss_cold. Read from the fitted sets of the model benches below, the new curves miss the loop's charges by 0.084 to 0.117 fC rms at every run.

## Design failures met on the way

### Window cut in the curve

The first model bench at ff_hot with the new deck failed the cold start at 9.0 (450 MHz). The band search ended on band 32 in place of 41 after 713,247 cycles and lost lock in the hold. Swapping the curves between main's set and the new one moved the failure with the curve. The model applies its own window, which at 450 MHz closes 438 ps after the sampled edge at ff_hot, while the deck measured with the window of the loop channel, which closes at 340 ps. Beyond that, no pulse is armed, and the curve fell to zero at its next point. That point lay at 399 ps in the new deck and at 434 ps in main's, so the 450 MHz loop met a stretch with no charge inside its own window. A DTC edge near or beyond a window edge now gets a window that takes it in, and the curve there holds the detector's saturated charge (-11.3 to -11.8 fC from 399 to 501 ps at ff_hot). The cold start at 9.0 then locked on band 41 after 16,417 cycles, as on main.

### Time step too small at ff_hot

The same bench run at ff_hot stopped in one sampler deck with a time step too small at 228.12 ns, just after a falling reference edge, with the trouble on an internal node of the sampler's decoupling devices. The deck stopped at the same point with gear, without KLU, with `itl4=40` and with the first step at 14 ps. With reltol at 1e-4, or trtol at 1, it ran through, and so did the unchanged deck with every falling reference edge 3 ps later. The three gave charges within 0.031 fC and offsets within 0.5 ps of each other (`build/ana/ffdbg`). The decks now run at reltol 1e-4. The same failure had stopped the f2 decks at tt and ff_hot, on the kit buffer's edge.

## Model agreement

`python3 model/agreement.py PARAMS RUN` on every run, with the run's own `model.params` (old) and the parameter set of the model bench with the new deck at the same corner (new, `build/model_CORNER/spec/model/CORNER/params.txt`). The figures are the model's, started from the transistor runs.

| Run | Old: step_error_pct (gain, tau factor), residual | New: step_error_pct (gain, tau factor), residual |
| --- | --- | --- |
| tr2_tt | 11.4 (0.886, 0.956), 0.14 ps, 7.7 ppm | 19.7 (1.197, 1.196), 0.54 ps, 22.4 ppm |
| tr2_ss | 79.8 (1.130, 1.798), 1.20 ps, 51.6 ppm | 243.7 (2.207, 3.437), 1.97 ps, 77.4 ppm |
| tr3_ss | 52.2 (0.601, 0.478), 1.82 ps, 64.2 ppm | 58.0 (1.347, 1.580), 1.94 ps, 69.8 ppm |
| tr2_ff | 48.8 (0.833, 0.512), 0.72 ps, 35.6 ppm | 76.6 (0.603, 0.234), 1.08 ps, 41.0 ppm |
| tr3_ff | 17.3 (1.139, 1.173), 0.95 ps, 36.6 ppm | 15.6 (0.844, 0.858), 0.19 ps, 8.6 ppm |

The new curve fits better only where the ring's start was taken at the final preset and the run started near the channel (tr3_ff, residual 0.19 ps against 0.95 ps). On the runs whose ring drifted, it fits worse. The old curve's zero, 1.7% of a period early at ss_cold, put about -0.6 fC a cycle into the model, which stood in for part of the drift. As a diagnosis only (`model/agreement.py` loaded into a script with its cycle loop copied, nothing in the tree), we added the open-loop drift of `build/tr_open/ss_cold` (from +68 to -359 ppm over the ten cycles) to the model's constant ring offset. tr2_ss then gave 34.1% (0.903, 1.341, 0.32 ps) with the new set and 50.2% (0.498, 0.552, 1.57 ps) with the old. With C2 at the loop's capacitance on vctrl and the pulse at 4.2 ns as well, the new set gave 11.1% (0.889, 1.104, 0.49 ps) and the old 55.3%. At tt the same diagnosis with `build/tr_open/tt` made both sets worse (51.8% new, 24.7% old), so it does not explain the gain factor of 1.20 at tt. About 0.08 of it comes from the curve's lower vctrl (12.1% and a gain factor of 1.121 with the d3 curve at 0.889 V in the run's own set), and the rest was not traced.

## Model bench

`signoff sim signoff/skystrobe.toml model --corner CORNER`, one run at a time on a shared machine, run folders `build/model_CORNER` (new) and `build/main_export/build/model_CORNER`, a clean export of `main` (main). Every figure is the model's on the schematic fit.

| Row or figure | tt, main | tt, new | ss_cold, main | ss_cold, new | ff_hot, main | ff_hot, new |
| --- | --- | --- | --- | --- | --- | --- |
| bandwidth (MHz, 1 to 4) | 3.14 to 3.22 | 2.44 to 2.51 | 1.21 to 2.37 | 1.01 to 1.95 | 2.33 to 2.49 | 2.30 to 2.46 |
| peaking (dB, 2 or less) | 0.57 to 0.58 | 0.67 to 0.68 | 0.60 to 0.95 | 0.68 to 1.07 | 0.78 to 0.81 | 0.78 to 0.82 |
| fractional spur, worst (dBc, -35 or less) | -38.2 | -38.6 | -48.4 | -45.6 | -43.3 | -51.0 |
| cold starts locked | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| early and late start locked | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| cycles to settle, early and late | 35, 36 | 37, 36 | 33, 48 | 37, 39 | 36, 37 | 35, 38 |
| detector gain (fC/ps), zero (ps) | 0.0349, 18.5 | 0.0281, 20.0 | 0.0266, -29.4 | 0.0224, -5.8 | 0.0308, 7.1 | 0.0305, -4.5 |
| fit minutes, wall and CPU | 4.1, 6.6 | 5.1, 10.7 | 3.2, 5.0 | 7.3, 14.1 | 2.6, 4.2 | 5.4, 10.9 |
| bench minutes | 5.0 | 5.7 | 3.8 | 8.0 | 3.1 | 6.1 |

Every row is met at every corner with the new deck. The bandwidth at 450 MHz at ss_cold has 1.4% of margin (1.014 MHz). There the loop locks at 0.799 V, while the curve is taken at the 696.875 MHz lock of 0.860 V, and the detector's gain rises as vctrl falls. With the same deck at 0.799 V (`build/ana/x_ss_cold_d3v80`) in the same set, the 450 MHz bandwidth reads 1.05 MHz. A run of the new deck at the default reltol read 0.985 MHz there (gain 0.0218 fC/ps against 0.0224), so the margin is smaller than what the simulator's tolerance moved the gain by.

## Outside the fit

These need changes in files that the fit does not own. The pulse lines, the pulse delay and the capacitance on vctrl have since been taken up, and the band choice traced, as the note on the kick's timing and the load on vctrl describes.

- **The bench's pulse lines.** `benches/transistor.py` fits the later vctrl line from 4.5 to 7.5 ns, which starts inside the pulse at ss_cold, so the charges, the detector's zero and the charge slope that the lock rule takes there are misread near the zero. Lines from 6.0 to 8.2 ns clear the pulse at every corner and stay inside the 9 ns that the run goes past the last DTC edge.
- **Pulse delay.** `model/loop.py` and `model/sampler.sv` deliver the charge 1.5 ns after the DTC edge at every corner, where the pulse's middle is 2.4, 4.2 and 1.4 ns. The sampler deck can give it per corner.
- **Capacitance on vctrl.** The filter part measures C2 on the filter alone, while the loop's vctrl carries 11 to 18% more. The model's kick then drains faster than the loop's. With C2 at the loop's capacitance and the pulse at its own delay, the tau factor of tr2_tt goes from 1.196 to 1.009 with the new set.
- **One curve for every channel.** The detector's gain depends on vctrl (the slope changed by 3 to 11% between 0.8 V and the loop's vctrl), and the model takes one curve for every channel.
- **Band choice.** The model's band rule and the presets of the loop bench chose different bands at tt and ss_cold, so the curve is taken 49 and 75 mV below the run's vctrl there.
- `measure_window` in `model/fit_ring.py` had no caller, and it was removed later.
