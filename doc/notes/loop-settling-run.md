# Loop: the settling run

The settling run (bench `settle`, row `lock_settling`) keeps the detector, DTC, comparator, helper, filter, edge flags, regulator, bias and the logic's kit buffers as transistors and the logic as RTL in `d_cosim`. The ring and the divider are behavioural. The run starts on channel 13.9375 from the preset band, vctrl and gain word with the reference 0.05 of a VCO period late, and it stops at the first span of 16 reference cycles that meets the lock rule, or after 38 cycles.

## Deck

The ring is `ring_model` in `benches/behavioural/ring_model.sp`, as before, and it now brings out its phase node. The divider and its window no longer run in the co-simulation:

- An adc_bridge at the ring's mid level turns ckp and ckn (n3 and p3) into events.
- A `d_state` machine counts ckn edges. Its table is written into the run folder by `benches/divider_model.py`. Like the transistor divider, the ckn edge that ends a count arms the window and reloads the count with the modulus present then (`g_m0` to `g_m2` straight from the logic). The divider output rises with the arming and falls when the count reaches 4, and it goes to the logic's `div_clk` as an event.
- A `d_dff` on ckp takes the arming flag and gates the window.
- `window_model` draws the window from the ring's phase. It opens at the ckp rising edge plus the fit run's opening delay and closes at the ckp falling edge plus its closing delay, with linear edges of the fit run's window edge time.

ngspice backs these primitives up with the analog step, so `d_cosim` sees only the reference, the comparator, the hit and flag outputs and the divider output, all at the reference rate. The window is taken from the phase and not from the events, because an edge that an adc_bridge takes from a ring node lands on the next accepted time point and moves by up to a step (14 ps). The measured window delays match the fit run's within 0.03 ps at every corner.

The ring, the divider, the output buffers and the ring's dummy inverters are left out, and so are the kit buffers that fed only them (band and modulus bits) and the buffer from the divider output to the logic. The edge flags are the divider of three resistors from the note on the edge flags.

## Stopping at lock

ngspice runs in pipe mode. From cycle 16 on the bench stops the transient 9 ns after each reference edge, before the falling edge moves the code, writes the vectors that the rule reads and applies `pllmeas.settled_lock` over the last 16 cycles. The first span that meets it ends the run. ngspice reports each stop as an interrupted analysis, at times under the reason "too many iterations without convergence", so the bench accepts the lines from the breakpoint to that report and checks instead that the saved time reached the stop. A piped run with a stop at 30 ns and another at 45 ns matched a batch run of the same deck within 7 uV on every saved node (build/speed/pipetest against build/speed/new_105, schematic).

`settle_ns` is the time from the first sampled DTC edge to the last edge of that span, and `cycles` counts the reference cycles run from the first sampled edge.

## Co-simulation guard

The time reversals that `d_cosim` prints are counted (`cosim_reversals`), and the logic is replayed alone in Icarus on the saved inputs (`replay.check`, with `loop_progress` as the top). Any difference in the codes, moduli and enables fails the bench after printing `replay_differences`. The divider output is saved through a dac_bridge copy (`div_logic`), because the logic takes it as an event.

## Model comparison

`model_distance_pct` is the largest difference between the run's sampled errors and those of `model/loop.py` (`Loop` and `simulate`) started from the run's first sampled error, and `model_distance_rms_pct` its rms, over every cycle of the run. The model takes this run's oscillator gain at the preset vctrl and the detector gain and filter values in `MODEL_LOOP` of `benches/settle.py`. Those values are taken from the model fits that the transistor bench ran beside its decks in build/w_CORNER, with the fit's ring plates in place and the band searched at vmid (note on the fit's band plates). The detector gain is 0.0289, 0.0245 and 0.0315 fC/ps at tt, ss_cold and ff_hot. The capacitance on vctrl is C2 with the other blocks' load (1.115, 1.235 and 0.996 pF), and each pulse lands at its own delay (2.29, 4.15 and 1.33 ns), as in the model (note on the kick's timing and the load on vctrl). The same capacitance splits the stored charge in the static offset. The runs in build/ps7s* and build/ws_* used C2 alone (0.995, 1.118 and 0.879 pF), a delay of 1.5 ns and the detector gain of the model bench before the plates were fixed (0.0281, 0.0224 and 0.0305 fC/ps). The runs in build/st5_* used the values entered with commit e256905 (0.0231, 0.0215 and 0.0313 fC/ps). The settling bench does not run the fit itself.

The DTC's first-order shaped quantization moves each sampled error by up to one DTC step (about 2% of the period) from cycle to cycle, and the model has none. The bench therefore also prints the distance net of it (`model_distance_net_pct` and `_rms_pct`). The quantization of each sample is the delay of its code, from the fit run's three codes, less the delay that its residue stands for, with the residue 0 at the first sampled edge.

## Presets

The presets are those of the note on the two loop runs, with four changes:

- The three first band probes run side by side, and so do the later pairs, each a single-threaded ngspice. Band 31 then starts on the default plate fit, because band 0 measures the plates in the same round. It only steers the search.
- The tuning curve is measured at 0.8, 0.9 and 1.0 V in three runs side by side, each 150 ns long like the settled run, instead of two 30 ns runs beside the band probe at 0.8 V.
- The fit run fires the DTC at 2, 22 and 42 ns (codes 0, 127 and 64) and ends at 48 ns instead of 62 ns. That leaves a window late enough for the transistor run to align its first reference edge (22 ns plus a DTC delay). The DTC delays at tt came out identical to the 62 ns run (1.4420, 5.0903 and 3.2767 ns, build/base_tt and build/st2_tt).
- The first fit run is placed with a load shift of -90 ppm, the value measured at tt (build/base_tt), in place of +560 ppm. With the settled tuning points the shift reads +230, +327 and +240 ppm at tt, ss_cold and ff_hot (build/st5_*), so the fit runs about 1 mV from the preset it gives. It was not repeated at any corner.

The tuning points were lengthened after the runs in build/st3_* and build/st4_*. Each oscillator run starts its regulator from the operating point at the load of an earlier run, and vreg then dips by up to 3.3 mV and recovers over some hundred nanoseconds. At tt the 30 ns runs read band 8 at 0.8 V 0.72% high (682.80 against 677.87 MHz over the last 20 ns of a 150 ns run) and at 0.9 and 1.0 V 0.15% and 0.39% low (build/speed/tune150 and build/st5_tt). The curve's slope at the channel was therefore 168.4 MHz/V where the settled points give 211.7 MHz/V, and the behavioural ring ran with a fifth too little gain. With its regulator started at its own load, a 1.0 V run still read 0.05% low over its first 30 ns.

The band probes keep their 30 ns, which leaves the band choice open at tt. Band 7 at 0.8 V reads 697.69 MHz in its probe and 696.72 MHz over the last 20 ns of a 150 ns run, 223 ppm under the channel, so the settled ring would take band 7 at about 0.80 V where the bench takes band 8 at 0.889 V. The fit run then puts every load of the top 230 ppm above the oscillator alone, which brings band 7 to within 10 ppm of the channel. Either band holds the channel, and we kept the search as it was.

The fit run's ring slows by 2 to 3 ppm a ns over its whole length at tt, and the load shift read over 10 to 48 ns is about 17 ppm above the one read over 10 to 62 ns.

These are the presets of the runs in build/st5_*. The section on the runs with the presets at the final vctrl gives the changes since.

## Runs

All figures are from the schematic. The machine was shared with other benches, and the processor time of one deck varied by up to 30% between runs with the same time points and iterations.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| run folder | build/st5_tt | build/st5_ss_cold | build/st5_ff_hot |
| locked | 1 | 1 | 1 |
| cycles run | 23 | 28 | 23 |
| settle_ns | 459.2 | 559.7 | 459.2 |
| first sampled error (% of the period) | +4.93 | +5.12 | +4.90 |
| worst error of the 16 cycles (%) | +2.27 | -2.22 | -2.45 |
| drift between the two halves (%) | -0.39 | -0.08 | -0.47 |
| mean frequency (ppm) | -87 | -31 | -84 |
| window, count and helper misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| cosim_reversals | 0 | 0 | 0 |
| replay_differences (instants compared) | 0 (72) | 0 (87) | 0 (72) |
| model_distance_pct (rms) | -3.97 (1.38) | -2.62 (0.99) | -2.10 (1.17) |
| model_distance_net_pct (rms) | -1.07 (0.69) | +0.19 (0.08) | +1.02 (0.64) |
| ring gain at the preset (MHz/V) | 211.7 | 202.9 | 219.6 |
| presets_minutes | 3.07 | 2.96 | 2.52 |
| deck_seconds_per_ns | 0.96 | 0.90 | 0.92 |
| run_minutes | 11.0 | 11.9 | 10.1 |
| processor_minutes | 12.4 | 13.2 | 11.4 |

The presets as they were took 3.6 minutes at tt on the same machine, 2.0 of them in the 62 ns fit run (build/base_tt). The fit run of 48 ns took 1.2 to 1.9 minutes in the runs here. A run that does not lock goes on to 38 cycles, which took 16.1 minutes at ss_cold (build/st3_ss_cold, below).

The distance to the model is largest in the first cycles and is mostly the DTC's quantization there. Net of it, the model follows the run within 0.19% of the period at ss_cold. The model's errors pass through zero after 10 to 15 cycles and undershoot to between -0.56% and -0.67% of the period at every corner, while the run's net errors end at +0.2% (tt), -0.6% (ss_cold) and -1.6% (ff_hot). That gives the net distance of about 1% at tt and ff_hot. We did not trace it. The detector's zero (-0.41%, -1.10% and -1.24% of the period) and the age of the model's values are candidates.

Every attempt, at the corner it ran:

| Change | Corner | Run folder | Minutes | s/ns | Result |
| --- | --- | --- | --- | --- | --- |
| the bench as found, stopped after its presets | tt | build/base_tt | presets 3.6 | | deck written for the cuts below |
| new deck, first piped run | tt | build/st2_tt | 9.5 | | failed at the first stop, where ngspice reported the pause as an analysis without convergence |
| pause accepted, flags of three resistors merged | tt | build/st3_tt | 13.6 | 1.17 | locked after 26 cycles, settle_ns 519.5, 0 reversals, 0 replay differences |
| the same | ss_cold | build/st3_ss_cold | 16.1 | 1.00 | not locked after 38 cycles, first window one ring period early |
| divider held in reset until ckn is first low | ss_cold | build/st4_ss_cold | 13.1 | 0.99 | locked after 28 cycles, settle_ns 559.7 |
| the same | ff_hot | build/st4_ff_hot | 12.5 | 1.06 | locked after 27 cycles, settle_ns 539.6 |
| the same | tt | build/st4_tt | 14.0 | 1.25 | locked, the same figures as build/st3_tt |
| tuning points of 150 ns | tt | build/st5_tt | 11.0 | 0.96 | locked, table above |
| the same | ss_cold | build/st5_ss_cold | 11.9 | 0.90 | locked, table above |
| the same | ff_hot | build/st5_ff_hot | 10.1 | 0.92 | locked, table above |

In build/st4 the ring gain at the preset was 168.4, 174.1 and 176.6 MHz/V at tt, ss_cold and ff_hot. With the gain of the settled tuning points the loop locked 3 and 4 cycles sooner at tt and ff_hot and after the same 28 cycles at ss_cold.

## Runs with the presets at the final vctrl

The settling bench shares its presets with the transistor bench (`benches/presets.py`). Since build/st5_* they have changed in these ways, together with the transistor runs (note on the loop's transistor run):

- The settled oscillator run is repeated at the preset until the preset solved on the corrected tuning curve lies within 0.5 mV of it, and the fit run starts from its snapshot. The fit run and a settled run are taken again, once, when the load shift that the fit measures moves the preset by more than 0.5 mV. The window delays, the tap levels and edges and the DTC delays that the behavioural blocks take are therefore read at the preset.
- The first fit run is placed with a load shift of +250 ppm, near the +299 to +324 ppm that the fit runs now read.
- The tuning curve is a line through 150 ns points at 0.8 and 1.0 V, bent into a quadratic by the point of each settled run. The ring model's gain is the slope of that curve at the preset.
- The oscillator-alone deck carries the edge flags on vreg, as the top does, and its snapshot holds the output buffers' nodes, so the fit run starts with the regulator settled.
- The settling bench runs its presets on three processes.
- The detector gain of the model comparison comes from the present fit (section on the model comparison).

Every figure below is from the schematic, run with `signoff sim signoff/skystrobe.toml settle --corner CORNER`, one corner at a time on a shared machine.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| run folder | build/ps7s_tt | build/ps7s2_ss_cold | build/ps7s2_ff_hot |
| band, preset vctrl (V) | 8, 0.8886 | 3, 0.9361 | 13, 0.8446 |
| ring gain at the preset (MHz/V) | 211.5 | 197.4 | 216.8 |
| locked | 1 | 1 | 1 |
| cycles run | 23 | 28 | 23 |
| settle_ns | 459.2 | 559.7 | 459.2 |
| first sampled error (% of the period) | +4.93 | +5.12 | +4.90 |
| worst error of the 16 cycles (%) | +2.29 | -2.21 | -2.45 |
| drift between the two halves (%) | -0.39 | -0.11 | -0.49 |
| mean frequency (ppm) | -88 | -34 | -85 |
| window, count and helper misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| cosim_reversals | 0 | 0 | 0 |
| replay_differences (instants compared) | 0 (72) | 0 (87) | 0 (72) |
| model_distance_pct (rms) | -4.07 (1.54) | -2.63 (0.99) | -2.08 (1.16) |
| model_distance_net_pct (rms) | -1.15 (0.95) | -0.17 (0.09) | +1.00 (0.64) |
| presets_minutes | 4.05 | 4.54 | 2.92 |
| deck_seconds_per_ns | 1.18 | 0.63 | 0.56 |
| run_minutes | 13.7 | 10.8 | 7.6 |
| processor_minutes | 14.7 | 11.9 | 8.5 |

Every row is met and the lock takes as many cycles as in build/st5_*. The distance to the model moved by less than 0.4% of the period at every corner with the new detector gain. The deck cost 0.56 to 1.18 processor seconds a ns, against 0.90 to 0.96 in build/st5_*. The run at tt fell in the same busy stretch as the first runs below, and its fit run took 1.7 times the processor time of the same deck in build/ps7_tt.

### Presets over 5 minutes on a busy machine

The first runs at ss_cold and ff_hot (build/ps7s_ss_cold and build/ps7s_ff_hot) locked with the same cycles, but their presets took 6.51 and 6.01 minutes, over the 5 allowed. Every oscillator run and the fit run took the same time points and iterations as in the transistor runs of the same corner (build/ps7_CORNER), while the settled runs took 1.6 to 2.7 times their processor time, the fit runs 1.3 and 1.5 times and the tuning runs at ss_cold 2.8 times. The settled run of build/ps7s_ff_hot, run again alone from its own deck after the bench, took 0.59 minutes against 1.64 in the bench. The machine's other work had slowed each ngspice process, and the bench itself was unchanged. We reran both corners, one at a time, into build/ps7s2_CORNER (table above).

| Figure | ps7s_ss_cold | ps7s_ff_hot |
| --- | --- | --- |
| locked, cycles, settle_ns | 1, 28, 559.7 | 1, 23, 459.2 |
| model_distance_pct (rms) | -2.63 (0.99) | -2.08 (1.16) |
| model_distance_net_pct (rms) | -0.17 (0.09) | +1.00 (0.64) |
| cosim_reversals, replay_differences | 0, 0 | 0, 0 |
| presets_minutes | 6.51 | 6.01 |
| deck_seconds_per_ns | 1.11 | 1.03 |
| run_minutes, processor_minutes | 17.5, 19.4 | 14.5, 15.6 |

## Runs with the band at vmid

The presets now search the band at the bias block's vmid, as the logic does, so the settling run starts on band 7 at tt and band 2 at ss_cold (note on the fit's band plates). The model comparison takes the values of `MODEL_LOOP` as they stood before this change (C2 alone, 1.5 ns), because the bench ran before they were updated. Every figure is from the schematic, with the three settling runs and the three transistor runs side by side on the machine (load about 8).

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| run folder | build/ws_tt | build/ws_ss_cold | build/ws_ff_hot |
| band, preset vctrl (V) | 7, 0.800 | 2, 0.785 | 13, 0.845 |
| locked, cycles run | 1, 23 | 1, 29 | 1, 23 |
| settle_ns | 459.2 | 579.7 | 459.2 |
| worst error of the 16 cycles (%) | +2.70 | -2.13 | -2.45 |
| drift between the two halves (%) | -0.48 | -0.49 | -0.49 |
| window, count and helper misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| cosim_reversals, replay_differences (instants) | 0, 0 (72) | 0, 0 (90) | 0, 0 (72) |
| model_distance_pct (rms), net of quantization (rms) | -4.01 (1.61), -1.39 (1.11) | +3.12 (1.20), +0.71 (0.54) | -2.04 (1.14), +0.99 (0.62) |
| presets_minutes | 4.58 | 5.59 | 5.00 |
| deck_seconds_per_ns | 0.78 | 0.72 | 0.78 |
| run_minutes, processor_minutes | 11.8, 10.9 | 13.7, 12.9 | 12.2, 11.3 |

Every row is met. The presets took 5.59 minutes at ss_cold and 5.00 at ff_hot with six loop benches on eight cores, over or at the 5 minutes allowed, as in the busy runs above. The band search at vmid adds no run.

## Divider start at ss_cold

The first run at ss_cold (build/st3_ss_cold) never locked. Its first window opened one ring period early, the DTC edge fell after it, and the helper pulled vctrl down by 8.5 mV over the first 60 ns. The ring then ran about 1800 ppm fast, and the sampled error walked through a whole period. At tt (build/st3_tt) the windows were placed right.

The cause was the divider's count. The bench counts the ckn edges from the start of the run to the arming edge and loads that count into the `d_state` machine. At ss_cold the ring's start phase put ckn high at the start, and the operating point then passed one rising edge to the machine, which counted it. At tt ckn started low. The count is now held in reset until the middle of the first stretch in which ckn is low (`divider_model.release_time`), and the edges are counted from there. The rerun at ss_cold (build/st4_ss_cold) placed every window around its DTC edge and locked.

## Run time of the deck

We cut decks to 65 or 105 ns and ran them alone in batch, each from a deck that a bench run had written (folders under build/speed, schematic, tt).

| Deck | Run | Time points | Iterations | Processor (s) | s/ns | Reversals |
| --- | --- | --- | --- | --- | --- | --- |
| as found, 65 ns | base_65 | 5212 | 19467 | 110.6 | 1.70 | 3 |
| divider and window as XSPICE events, window through a dac_bridge, `loop_progress` alone in `d_cosim`, buffer to `div_logic` left out, 65 ns | xdiv_65 | 5167 | 19301 | 106.6 | 1.64 | 0 |
| the same with `set xtrtol=7`, 65 ns | xtrtol_65 | 4738 | 17911 | 75.6 | 1.16 | 0 |
| as found, 105 ns | base_105 | 8417 | 31481 | 138.5 | 1.32 | 5 |
| window from the ring's phase, ladder flags, 105 ns | new_105 | 8351 | 31220 | 124.3 | 1.18 | 0 |
| the same with `set xtrtol=7`, 105 ns | xtrtol_105 | 7678 | 29021 | 148.3 | 1.41 | 0 |
| window from the ring's phase, flags of three resistors, 105 ns | final_105 | 8351 | 31220 | 104.2 | 0.99 | 0 |

base_65 and xdiv_65 ran side by side, and the other runs each beside one bench run, so the processor seconds compare only roughly. The time points and iterations do compare. Moving the divider out of the co-simulation removed the reversals but saved only 1% of the time points. The flags of three resistors left the points and iterations unchanged, and their run took 16% less processor time, which is within the spread of this machine.

The window that a dac_bridge drew from the divider's events opened up to 12.3 ps away from the co-simulated one (xdiv_65 against base_65), because both took their ckp edge at an accepted time point. The window from the ring's phase has no such error.

With XSPICE devices in the deck, ngspice lowers trtol from 7 to 1. Setting it back to 7 (`set xtrtol=7`) saved 7% of the iterations. Over 65 ns the held differences stayed within 0.24 mV and the DTC edges within 1.6 ps of the deck with trtol 1. Over 105 ns the held difference of the fourth sample moved by 3.1 mV (xtrtol_105 against new_105), over the 1 mV allowed, so it was not kept.

## Not done

- A behavioural ring that stays quiet between windows, with a longer step there, was not tried.
- `set xtrtol=7` was tried and not kept (table above).
- The bench takes the model's detector and filter values from a fit made outside it, and does not rerun the fit at each run.
- The presets keep within 5 minutes only on a machine that is not fully loaded (build/ps7s2 against build/ps7s and build/ws at ss_cold).
