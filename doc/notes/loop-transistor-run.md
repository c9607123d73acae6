# Loop: the transistor run in ten cycles

The transistor run (bench `loop`) is the whole top of `spice/pll_core.sp` with every block as transistors and the logic in `d_cosim`, run for ten reference cycles on channel 13.9375. It starts in lock from the bench's own presets, with the first DTC edge 0.05 of a VCO period late. That start is the phase step, and no later step is applied. The bench writes `loop_run.json` in its run folder, judges it with `pllmeas.loop_lock`, compares it with the model through `model/agreement.py`, and replays the logic alone in Icarus against what the run applied.

## Start

The ring, the regulator and the divider start from the fit run's state, as before, with vctrl and the filter's zero node at the preset. The logic is released on a first reference pulse and launches the first code and modulus on its falling edge, half a period before the first sampled edge. That pulse starts no earlier than 2 ns and may be shorter than half a period, so the first sampled edge is the earliest window of the fit run that leaves a whole reference cycle of ring edges before it (21.5 ns at tt in place of 40.1 ns).

The residue accumulator and its error feedback start inside their own steady sequence. The bench runs the RTL alone in Icarus for 128 reference cycles from the default reset, and takes the place in that sequence where:

- the cycle after the fifth sample (sample 4) takes the other modulus (13, one cycle in 16), so that cycle and the two beside it lie inside the ten,
- the steps of the code's quantization error over the eleven samples, and into the first of them, are the smallest of every such place.

The remainder and the dropped bits at that place become the reset values of the modulator, through the new parameters `REMAINDER` and `DROPPED` of `loop_logic` (`RESET_REMAINDER` and `RESET_DROPPED` of `pll_logic`, defaults r = 0 and no dropped bits). The bench then runs the RTL once more from those values and checks that it continues the same codes and moduli. At tt the start is step 28 of the sequence (remainder 49152, so r = 1/4, dropped 2348), and the codes run 38, 40, 44, 47, 50, 3, 6, 9, 13, 15, 19.

## Measurements

| Figure | Meaning |
| --- | --- |
| `error` | DTC edge less the nearest tap crossing (p2 - n2), raw |
| `charge` | step of vctrl across the sample's pulse |
| `frequency` | the ring's mean frequency from sampled edge k to k + 1 |
| `frequency_before` | over the reference cycle that ends at the first sampled edge |
| frequency after the first pulse | over one reference cycle from 6.0 ns after the first DTC edge |
| `vctrl` | at the first DTC edge, from the line fitted before its pulse |
| `largest_step_pct` | largest departure of a DTC interval from the modulus issued for it |
| `step_beyond_quantization_pct` | the same, with each code's quantization error from the RTL taken out |
| `power_mw` | mean supply power from the first to the last sampled DTC edge |

vctrl carries a ripple of about 0.4 mV peak to peak at harmonics of the ring, larger than a small pulse's step, and the sampler's pulse comes 2.0 to 2.8 ns after the DTC edge at tt. The step is therefore read from two lines fitted to vctrl averaged over one ring period, one from 3.5 to 0.5 ns before the edge and one from 6.0 to 8.2 ns after it, both taken at the middle of the pulse. The later line started at 4.5 ns in the runs before build/v_CORNER, which put it inside the pulse at ss_cold, where the pulse runs on to about 4.7 ns. The lines follow the drain of C2 through R, which moves vctrl by about a quarter of a step over those 9 ns. Read at single points 0.2 ns before and 1.5 ns after the edge, the steps were lost in the ripple and seemed to cross zero near +4% of the period. Read from the lines, every charge has the sign that reduces the error and the detector's zero lies at +0.7%.

The DTC edges do not depend on the ring, so a DTC interval less the modulus issued for it is the step that the sampled error would take with the ring held at the channel frequency. That is the step net of the loop's correction. Its largest value is the DTC's first-order shaped quantization (up to 1.12 codes, 2.25% of the period at tt), and with the RTL's quantization errors taken out it is 0.28% at tt, on the code wrap (50 to 3).

## Runs

Every run below is on the schematic, with the edge flags of the divider design, and took its presets, the model fit and the deck in three processes at most. Run folders are `build/tr2_CORNER/spec/loop/CORNER`.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| band, preset vctrl (V), gain word | 8, 0.8890, 696.2 | 3, 0.9348, 564.3 | 13, 0.8452, 864.1 |
| locked | 1 | 1 | 1 |
| window, count, helper misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| wrong-sign charges | 0 | 0 | 0 |
| detector zero (% of the period) | +0.71 | +0.18 | -0.20 |
| charge slope (mV per %) | -0.309 | -0.245 | -0.426 |
| first error from the zero (%) | +4.80 | +5.07 | +5.36 |
| mean of the last three from the zero (%) | +3.02 | -1.84 | +1.69 |
| first response (ppm) | -377 | -418 | -494 |
| ring before the first pulse (ppm from the channel) | +396 | +68 | +153 |
| first sampled error (%) | +5.51 | +5.24 | +5.16 |
| largest step (%) | -2.30 | +2.62 | +1.81 |
| quantization step from the RTL (%) | 2.25 | 2.36 | 1.81 |
| step beyond quantization (%) | +0.28 | +0.26 | +0.20 |
| power (mW) | 7.72 | 6.17 | 9.97 |
| step_error_pct | 11.4 | 79.8 | 48.8 |
| gain factor, tau factor | 0.886, 0.956 | 1.130, 1.798 | 0.833, 0.512 |
| fit residual (ps, ppm) | 0.14, 7.7 | 1.20, 51.6 | 0.72, 35.6 |
| cosim reversals, replay differences | 0, 0 | 0, 0 | 0, 0 |
| run minutes | 14.4 | 15.2 | 12.3 |
| processor minutes | 19.2 | 21.0 | 17.5 |
| deck processor seconds a ns | 2.73 | 2.59 | 2.34 |

The first sampled error lies 0.5% of the period above the 5% aimed at, because the ring runs 396 ppm above the channel, where the placement assumes it runs on the channel. This is the preset offset of a few hundred ppm that an open-loop run leaves. The model starts from the run's own frequency before the first pulse, and the lock rule judges the correction by its charge and the first response, so neither needs the start to be exact.

Three sets of runs were made, every one on the schematic.

| Attempt | Corners | Run folders | What differed |
| --- | --- | --- | --- |
| 1 | tt | build/tr_tt/spec/loop/tt | 31-unit flag ladder, 40 ns lead-in, vctrl read at single points, no lock rule or model comparison in the tree |
| 2 | tt, ss_cold, ff_hot | build/tr2_CORNER/spec/loop/CORNER | the bench as committed (table above) |
| 3 | ss_cold, ff_hot | build/tr3_ss, build/tr3_ff | the bench run outside signoff, with the settled run and the fit run repeated at the corrected preset (see Model agreement) |

Attempt 1 gave the same codes, windows and power (7.72 mW) as attempt 2 at tt, a deck of 2.69 processor seconds a ns and 14.7 minutes for the bench (20.0 of processor). Read again outside the bench with the lock rule and the model on its first ten samples, it gave locked 1 and 24.2%.

| Attempt 3 | ss_cold | ff_hot |
| --- | --- | --- |
| locked, misses, wrong-sign charges | 1, 0, 0 | 1, 0, 0 |
| ring before the first pulse (ppm) | -327 | +271 |
| first sampled error (%) | +4.34 | +5.30 |
| detector zero (%) | +0.21 | -0.21 |
| first error, last three from the zero (%) | +4.13, -2.80 | +5.51, +1.73 |
| first response (ppm) | -463 | -512 |
| largest step, beyond quantization (%) | +2.54, -0.20 | +1.82, +0.23 |
| power (mW) | 6.17 | 9.98 |
| step_error_pct (gain, tau factor) | 52.2 (0.601, 0.478) | 17.3 (1.139, 1.173) |
| fit residual (ps, ppm) | 1.82, 64.2 | 0.95, 36.6 |
| reversals, replay differences | 0, 0 | 0, 0 |
| run, processor minutes | 16.3, 20.8 | 14.5, 20.0 |

## Model agreement

`step_error_pct` meets its 20% at tt and misses at ss_cold and ff_hot. Two causes were found, and neither lies in the run's measurements, which the model reads as errors and cycle frequencies alone.

The ring drifts when the loop does nothing. With the sampler and helper held off in the same decks (build/tr_open/CORNER, schematic), the ring over each 20 ns went from +68 to -366 ppm of the channel over 200 ns at ss_cold while vreg fell by 0.22 mV, and stayed within +320 to +371 ppm at tt after its first 20 ns. The model takes the ring's offset before the first pulse as constant over the ten cycles, so it reads such a drift as part of the loop's response. The ring, band plates and regulator start from the oscillator-alone run that the presets settle at the tuning curve's first guess (0.951 V at ss_cold, 0.893 V at tt, 0.840 V at ff_hot), while the run itself is at the corrected preset (0.9348, 0.8890 and 0.8452 V). The drift's size and sign follow that gap of 16, 4 and -5 mV.

We tried the fix outside the bench: the settled run repeated at the corrected preset, and the fit run repeated from its snapshot, before the same transistor deck (build/tr3_ss and build/tr3_ff, schematic). ff_hot then gave 17.3% (gain factor 1.139, tau factor 1.173, residual 0.95 ps and 36.6 ppm) and stayed locked. ss_cold stayed locked but gave 52.2% (0.601 and 0.478), and its ring started 327 ppm below the channel, because the preset vctrl still came from the first fit run.

The model's charge curve is not the detector's charge in the loop. The table compares the charge of each cycle in the loop (C1 times the step of the zero node plus C2 times the step of vctrl, from one DTC edge to the next, with the fitted C1 and C2) with the sampler curve that `model/fit.py` measured in the same bench, both as straight lines over the run's errors.

| Corner | Loop slope (fC per %) | Loop zero (%) | Model slope (fC per %) | Model zero (%) |
| --- | --- | --- | --- | --- |
| tt | -0.313 | +0.44 | -0.428 | +0.86 |
| ss_cold | -0.314 | -0.43 | -0.385 | -2.29 |
| ff_hot | -0.387 | -0.51 | -0.425 | +0.48 |

The fit can absorb a slope through its gain factor, but not a zero 1.9% of the period away, which is what remains at ss_cold. The sampler curve is measured with vctrl held at 0.8 V, a cycle of six ring periods, the taps replayed in bursts and a kit buffer for the DTC edge. At ss_cold, vctrl at 0.935 V moved its zero to -2.18% and a cycle of 14 ring periods to -1.66% (the fit's own sampler deck, outside the bench, build/tr_sampler_ss). The rest of the gap is not traced.

## Runs with the ring started at the preset

The presets now leave the ring, its output buffers and the regulator where they run at the final preset vctrl, and the model fit beside the deck uses the detector curve that the sampler deck takes with the DTC's own edge (note on the model's detector curve). The presets changed in these ways (`benches/presets.py`, `benches/ringstart.py`):

- The settled oscillator run is repeated at the preset solved on the corrected tuning curve until that preset lies within 0.5 mV of the last run, two runs at most. The fit run starts from that snapshot. When the load shift that it measures moves the preset by more than 0.5 mV, the settled run and the fit run are taken again, once.
- The snapshot holds the output buffers' nodes. Their first stage runs from vreg, and left to the operating point the eight of them put about 30 fC on vreg at the start, which raised it by 85 uV within 0.5 ns and set the regulator ringing for some hundred nanoseconds.
- The oscillator-alone deck carries the edge flags on vreg, as the top does. Their dividers draw about 1 uA, and without them vreg in every loop deck sagged by 0.09 mV over its first 20 ns, which is 150 ppm of the ring.
- The snapshot's regulator nodes are moved by the step between the regulator's operating points at the oscillator-alone load and at the top's load, which the fit run measures.
- The tuning curve is a line through 150 ns points at 0.8 and 1.0 V, bent into a quadratic by the point of each settled run, so that two processes measure it in one round.
- The transistor bench runs its presets on two processes beside the model fit. ngspice's processor time is read for each run from its own child, because the usage of all children also takes in the model fit.

Every figure below is from the schematic, run with `signoff sim signoff/skystrobe.toml loop --corner CORNER`, one corner at a time on a shared machine. Run folders are `build/ps7_CORNER/spec/loop/CORNER`.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| band, preset vctrl (V), gain word | 8, 0.8886, 696.2 | 3, 0.9361, 564.3 | 13, 0.8446, 864.1 |
| settled runs, fit run from the final preset (mV) | 1, -0.49 | 2, -0.47 | 2, -0.14 |
| locked | 1 | 1 | 1 |
| window, count, helper misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| wrong-sign charges | 0 | 0 | 0 |
| detector zero (% of the period) | +0.78 | +0.42 | -0.17 |
| charge slope (mV per %) | -0.316 | -0.264 | -0.425 |
| first error from the zero (%) | +4.45 | +4.63 | +5.26 |
| mean of the last three from the zero (%) | +2.12 | +0.31 | +0.65 |
| first response (ppm) | -291 | -332 | -433 |
| ring before the first pulse (ppm from the channel) | +207 | -12 | +115 |
| first sampled error (%) | +5.23 | +5.05 | +5.09 |
| largest step, beyond quantization (%) | -2.26, +0.25 | +2.68, +0.32 | +1.79, +0.31 |
| power (mW) | 7.72 | 6.17 | 9.97 |
| step_error_pct | 23.0 | 19.9 | 17.3 |
| gain factor, tau factor | 1.013, 1.230 | 0.801, 1.012 | 0.873, 1.173 |
| fit residual (ps, ppm) | 0.33, 13.1 | 0.14, 9.0 | 0.17, 8.3 |
| cosim reversals, replay differences | 0, 0 | 0, 0 | 0, 0 |
| presets minutes | 3.05 | 3.71 | 3.80 |
| run minutes | 10.3 | 14.1 | 12.7 |
| processor minutes | 19.1 | 24.4 | 24.0 |
| deck processor seconds a ns | 1.86 | 2.71 | 2.29 |

`model_agreement` is met at ss_cold and ff_hot and missed at tt, where the tau factor of 1.23 sets the figure. At tt a single settled run was enough, and the fit run came 0.49 mV from the final preset, just inside the 0.5 mV that calls for a second round. The ring then ran 207 ppm above the channel before the first pulse. The model fit took 7.9, 9.4 and 10.3 minutes beside the deck and ended before it at every corner.

The runs made on the way were all on the schematic. Up to ps5 the model fit beside the deck measured the detector with the old sampler deck (kit buffer for the DTC edge, vctrl at 0.8 V).

| Runs | Change | step_error_pct (tt, ss_cold, ff_hot) |
| --- | --- | --- |
| build/ps1_tt, ps1_ss_cold | snapshot and fit run at the preset | 54.0, 65.9, not run |
| build/ps2_tt | the loop decks took the regulator from the end of the fit run (reverted) | 35.6 |
| build/ps3_tt | that change reverted, the output buffers' nodes in the snapshot | 52.5 |
| build/ps4_tt | edge flags on vreg in the oscillator-alone deck | 32.1 |
| build/ps5_CORNER | the snapshot's regulator moved to the top's load | 30.1, 59.5, 84.9 |
| build/ps6_ss_cold | tuning line from the ends of the range | stopped during the deck, no figures |
| build/ps7_CORNER | main merged, with the model's new detector curve (table above) | 23.0, 19.9, 17.3 |

Every run that finished locked, with no reversals and no replay differences. The presets took 4.6 to 5.4 minutes in ps5 with three tuning points on two processes, over the 5 minutes allowed at ss_cold, and 3.1 to 3.8 minutes in ps7.

## Runs with the model's kick timing and load

The model now delivers each pulse at its own measured delay and adds the other blocks' capacitance on vctrl to C2, and the bench reads the step after each pulse from 6.0 to 8.2 ns, clear of the pulse at every corner (note on the kick's timing and the load on vctrl). With the presets above, the bench gave the figures below (schematic, run folders `build/v_CORNER/spec/loop/CORNER`, one bench at tt and ff_hot side by side and then ss_cold, on a shared machine). Every figure that the table leaves out is the same as in ps7, apart from the charges that the new pulse lines read.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| locked, misses, wrong-sign charges | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| detector zero (%), charge slope (mV per %) | +0.79, -0.312 | -0.11, -0.280 | -0.15, -0.422 |
| first error, mean of the last three from the zero (%) | +4.44, +2.11 | +5.16, +0.84 | +5.24, +0.63 |
| first response (ppm) | -289 | -353 | -437 |
| power (mW) | 7.72 | 6.17 | 9.97 |
| step_error_pct | 6.2 | 20.6 | 12.7 |
| gain factor, tau factor | 1.010, 1.062 | 0.794, 0.825 | 0.873, 1.042 |
| fit residual (ps, ppm) | 0.35, 13.4 | 0.11, 6.5 | 0.16, 8.0 |
| cosim reversals, replay differences | 0, 0 | 0, 0 | 0, 0 |
| run minutes, processor minutes | 15.0, 29.7 | 17.5, 33.4 | 14.0, 28.9 |
| deck processor seconds a ns | 2.89 | 2.89 | 2.52 |

In these runs `model_agreement` was met at tt and ff_hot and missed at ss_cold by 0.6%. There the fit of the model's equations is close (0.11 ps), and both factors lie below 1. The gain factor of 0.79 says that the model's proportional gain is about a fifth above the transistors'. The model's band table, from the fit's ring run, reads 2.0% slower than the top's ring at the same band and vctrl at ss_cold, so the model locks on band 2 where the transistors run on band 3, 75 mV lower in vctrl. The model reads its one detector curve and the ring's gain there, and the curve's slope at that vctrl is 12% above the loop's (note on the model's detector curve). The slow band table was traced to the fit's ring runs, which opened band plates at ground (next section).

The attempts on `model_agreement`, every one on the schematic:

| Attempt | Runs | step_error_pct (tt, ss_cold, ff_hot) |
| --- | --- | --- |
| the ten-cycle fit of the model's equations | build/tr2_CORNER | 11.4, 79.8, 48.8 |
| the settled run and fit run repeated at the corrected preset, by hand | build/tr3_ss, build/tr3_ff | not run, 52.2, 17.3 |
| the detector curve driven by the DTC at the loop's vctrl and step | the sign-off run of `.ci/run` on 6e4e3a1 | 22.4 to 39.3 (39.3 at ss_cold) |
| presets at the final vctrl, with that curve | build/ps7_CORNER | 23.0, 19.9, 17.3 |
| the pulse delay and the load on vctrl in the model, the new pulse lines | build/v_CORNER | 6.2, 20.6, 12.7 |
| the fit's band plates in place, the presets' band at vmid | build/w_CORNER | 14.9, 14.0, 23.9 |

The same model changes on the earlier presets gave 14.3% at ss_cold (build/a_ss_cold in the note on the kick's timing). The figure at ss_cold has moved by several percent with each change of the start, while the gain factor stayed between 0.79 and 0.80 on every run with the presets at the final vctrl, which points at the model's gain rather than the start.

## Runs with the band at vmid

The presets now search the band at the bias block's vmid, as the logic does, and the model fit beside the deck starts its ring runs' band plates in place (note on the fit's band plates). Every figure below is from the schematic, with the three transistor runs and the three settling runs side by side on the machine (load about 8). Run folders are `build/w_CORNER/spec/loop/CORNER`.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| band, preset vctrl (V), gain word | 7, 0.7997, 696.2 | 2, 0.7851, 564.3 | 13, 0.8446, 864.1 |
| locked | 1 | 1 | 1 |
| window, count, helper misses, wrong-sign charges | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| detector zero (% of the period), charge slope (mV per %) | +1.16, -0.344 | -0.34, -0.333 | -0.15, -0.421 |
| first error, mean of the last three from the zero (%) | +4.13, +2.25 | +5.40, +2.23 | +5.25, +0.64 |
| first response (ppm) | -252 | -255 | -437 |
| ring before the first pulse (ppm from the channel) | +213 | -3 | +114 |
| largest step, beyond quantization (%) | -2.27, +0.23 | +2.66, +0.30 | +1.79, +0.31 |
| power (mW) | 7.63 | 6.07 | 9.97 |
| step_error_pct | 14.9 | 14.0 | 23.9 |
| gain factor, tau factor | 1.149, 1.032 | 1.037, 0.860 | 0.966, 1.239 |
| fit residual (ps, ppm) | 0.29, 10.7 | 0.32, 12.1 | 0.32, 15.3 |
| cosim reversals, replay differences | 0, 0 | 0, 0 | 0, 0 |
| run minutes, processor minutes | 13.4, 21.8 | 14.1, 23.3 | 12.6, 20.7 |
| deck processor seconds a ns | 2.04 | 2.06 | 1.74 |

`model_agreement` is met at tt and ss_cold and missed at ff_hot, where the tau factor of 1.24 sets the figure. At ff_hot both the model and the transistors lock on band 13 within 3 mV. The factor there rose from 1.04 in build/v_ff_hot when the fit's ring runs started their plates in place, which also moved the detector's zero by 3.3 ps and the window delays by 0.3 to 0.4%, and we did not trace how. The row stays on `signoff/pending` with this figure.

## Time

The bench took 12.3 to 15.2 minutes a corner with other runs on the machine (load 4 to 6 on 8 cores). At tt the presets took 3.7 minutes, of which the fit run is 2.0, and the deck 10.7 minutes for 232.5 ns. The model fit ran beside them in 4.9 minutes (5.8 at ss_cold). No run was made on a quiet machine. The maximum step stays at 14 ps and the tolerances at their defaults.

## Design failures found and fixed

### Error feedback at zero at the start

The design review's finding W10 reports a transistor run at tt whose sampled error stepped from +2.89% to +7.04% of the period on its first code wrap, where later wraps moved it by 0.1 to 0.2%. The logic started from reset, with r = 0 and the dropped bits at zero, so the first code carried a quantization error of -frac(x) (-0.92 codes for K = 695.8) where the steady sequence carries about -0.12, and the next code swung back by 1.8 codes. The modulator now takes its start state from its own steady sequence, as above. Run from reset at K = 695.8 the RTL steps by 1.80 codes, and from the chosen state by 1.12 at most. In the tt run every DTC interval lies within 0.28% of the period of what the RTL's quantization predicts.

### First carry lost on the edge that enters MANUAL

The sequencer holds `integer_only` from reset until the first falling edge, and on that same edge the modulator launches the modulus of the first cycle. From r = 0 that modulus never carries, so nothing showed. From any other start the first carry was dropped, the first cycle divided by 13 in place of 14, and its DTC edge would have landed a period outside the window. The modulator now takes carries on the edge that leaves IDLE for MANUAL (`pll_logic`). Normal starts through BIAS are unchanged, and `make rtl-test`, the logic bench and `tests/test_logic_start.py` pass.

### Ring started at the first guess of vctrl

With the sampler and helper held off in the transistor decks of the tr2 runs (build/tr_open/CORNER, schematic), the ring over each 20 ns went from +68 to -366 ppm of the channel over 200 ns at ss_cold, while vreg fell by 0.22 mV. The model reads such a drift as part of the loop's response, and `step_error_pct` missed at ss_cold and ff_hot. The cause was the start state. The ring, band plates and regulator started from the settled oscillator run at the tuning curve's first guess (0.951 V at ss_cold), while the run was at the corrected preset (0.9348 V), and the plates and regulator then crept towards their state at the preset over hundreds of nanoseconds. The presets now take the snapshot and the fit run at the final preset, with the output buffers, the edge flags and the top's regulator load (section above). The same open-loop check on the ps7 deck at ss_cold (build/open_ps7_ss_cold, schematic, sampler and helper enables held low) kept the ring within -37 to +45 ppm over each 20 ns for 220 ns and vreg within 0.05 mV.

## Not done

- `model_agreement` misses its 20% at tt (51.5%) and ff_hot (35.4%) and meets it at ss_cold (12.4%), since the loop decks keep trtol at 7. Most of the ring's offset of a few hundred ppm before the first pulse at tt, which the runs above took for the presets' open-loop offset, came from the loop decks' lower trtol (note on the loop decks' truncation tolerance). The steady gap of 18 to 41 ppm between the run's cycles and the model's that remains is not traced.
- The open-loop check after the fix of the ring's start was made at ss_cold only.
- The model takes one detector curve, one pulse delay and one load for every channel.
