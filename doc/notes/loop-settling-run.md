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

`model_distance_pct` is the largest difference between the run's sampled errors and those of `model/loop.py` (`Loop` and `simulate`) started from the run's first sampled error, and `model_distance_rms_pct` its rms, over every cycle of the run. The model takes this run's oscillator gain at the preset vctrl and the detector gain and filter values in `MODEL_LOOP` of `benches/settle.py`. Those values are the results of `model/fit.py` at each corner that were entered with commit e256905 (2026-12-20). Since then the bias block has changed (17a2ea0, 2026-12-21), and with it possibly the sampler's and helper's currents, while the sampler, helper, comparator and filter netlists have not. The fit was not run again for this note.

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
- The fit of the model's detector and filter values was not rerun.
- The transistor run was not run with the 48 ns fit run. Its alignment rule, applied to the fit data of build/st4_*, finds a window at 42.2, 38.9 and 26.8 ns at tt, ss_cold and ff_hot.
- The bench was not run in CI beside the other benches. The short decks in the note on the two loop runs took up to 1.8 times the processor time a point measured here, which would put the runs above at 18 to 22 minutes and a run that goes to 38 cycles at about 29.
