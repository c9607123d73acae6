# Fit: open band plates in the ring runs

At the same band and vctrl the fit's ring read slower than the loop bench's oscillator runs: band 2 at 0.8 V at ss_cold gave 686.7 against 700.7 MHz (2.0%), band 7 at tt 1.3% and band 12 at ff_hot 0.6%. The transistor runs of the whole top side with the oscillator runs. The model's band table was therefore up to 2% slow, and at ss_cold the model locked on band 2 at 0.86 V where the transistors locked on band 3 at 0.936 V.

## Cause

The fit never started the ring's open band plates. A plate whose switch is off floats on its MIM capacitor and follows its node by a share of about 0.92, with its low peak near ground. The loop bench starts every open plate there (see the note on the loop presets' ring start). The fit's band run instead went from band 63 down through eleven bands in one transient, so each band change opened plates while the ring ran, and each opened plate started at ground whatever its node did. A plate on a high node then swings 1.4 V below the node, clamps on its switch, and creeps back over microseconds. Its switch junction sits at another bias for that time and slows the ring.

We took the loop bench's oscillator deck for band 2 at 0.8 V at ss_cold (its `band2.sp`, with the loads, regulator state and 14 ps step unchanged) and changed only the plates' start. Both runs are schematic, 30 ns, in `build/probe`.

| Run | Plates start at | 0 to 10 ns | 10 to 20 ns | 20 to 30 ns | Low peak of an n-side plate at the end |
| --- | --- | --- | --- | --- | --- |
| a_presets | 0.925 of their node | 699.36 MHz | 700.45 MHz | 700.97 MHz | -0.031 V |
| b_plates0 | ground | 676.35 MHz | 692.48 MHz | 692.65 MHz | -0.536 V |

The p-side plates, which start at ground under a low node in both runs, behave alike. Started at ground, the n-side plates alone cost 1.2% after 20 ns and are still 0.54 V low. The rest of a_presets' rise is vreg recovering from its start (1.2 mV, 1.9 /V). The loads, supply, temperature, regulator and step were not changed one at a time, because the plates alone account for the difference within the fit's referral to the settled regulator (below).

## Fix

The ring runs (`model/fit_ring_run.py`, used by `model/fit_ring.py`) now start every open plate at a share of its held node and never opens a plate while the ring runs:

- A 9 ns run of band 0 reads the share from one open plate against its node (0.9246 at ss_cold, against 0.925 in the loop bench's own band 0 run), and the ring's held and running loads.
- The eleven bands run in six chains in which each band sets every bit of the one before (0, 1, 21 and 63, then 2 and 42, 4, 8, 16 and 50, and 32). Each chain is its own transient, started at the share read before and with the loads from the band 0 run, so it needs no first 4 ns run of its own.
- Any list of segments is split into such runs wherever a segment would open a plate (`plate_groups`). The tuning run stays one run at ss_cold (bands 2, 7 and 15 in turn) and takes two at tt (7 and 15, then 27).
- Segments are sized from band 0's measured frequency, with the period growing linearly to 3.4 times at band 63, in place of the plan's span at tt. With the plan's span a run at ss_cold gave band 21 only three edges in its 9.8 ns and failed.
- The start settle of each run's first segment fell from 12 to 2 ns, because a ring started with its plates in place runs at its steady frequency within the first nanosecond.

## Runs

Schematic. The model bench's fits after the fix are in `build/r_ss_cold`, `build/r_tt` and `build/r_ff_hot`. The fits before the fix and the loop bench's runs are those of the transistor bench in `build/v_CORNER/spec/loop/CORNER` (the runs of the note on the loop's transistor run) (`model_fit.log`, `progress.log`, `loop_run.json`).

| Corner, band at 0.8 V | Before | After | Loop bench oscillator run |
| --- | --- | --- | --- |
| ss_cold, band 2 | 686.71 MHz | 699.10 MHz | 700.72 MHz (30 ns, vreg 1.4969 V) |
| ss_cold, band 3 | 660.10 MHz | 671.64 MHz | 671.14 MHz (150 ns, settled) |
| tt, band 7 | 688.88 MHz | 697.83 MHz | 697.69 MHz (30 ns) |
| ff_hot, band 12 | 696.37 MHz | 701.33 MHz | 700.81 MHz (30 ns) |

The figures before and after are the band table at the band. The loop bench's runs carry inv_2 pairs in place of the top's other loads, which its fit run of the whole top puts about 300 ppm below the top (+324 ppm at ss_cold, +299 ppm at tt).

At the transistor run's own band and vctrl, the model against the run's frequency before its first pulse:

| Corner | Transistor run | Model before | Model after |
| --- | --- | --- | --- |
| ss_cold | band 3, 0.9361 V, 696.867 MHz | 685.158 MHz (-1.68%) | 697.091 MHz (+320 ppm) |
| tt | band 8, 0.8886 V, 697.019 MHz | 689.475 MHz (-1.08%) | 697.153 MHz (+190 ppm) |
| ff_hot | band 13, 0.8446 V, 696.955 MHz | 692.642 MHz (-0.62%) | 697.562 MHz (+870 ppm) |

The band fit now meets its own bands within 459, 334 and 211 ppm (ss_cold, tt, ff_hot) and the held-out bands 21 and 50 within 1549, 1224 and 653 ppm, against 360 to 75 and 1250 to 362 ppm before. The supply gain came out at 1.96, 1.47 and 1.16 /V. Every row of the model bench stays met at the three corners (bandwidth 1.306, 2.152 and 2.556 MHz at the worst channel, fractional spur -44.2, -38.9 and -45.6 dBc).

## Run time

The ring runs at ss_cold in one process, each fit on its own beside other runs on the machine, took 110 s before the fix (bands 62 s, tuning 48 s, `build/oldtime_ss_cold`, with the fit taken from the commit before the fix) and 205 s after (plate run 19 s, six band runs 133 s, tuning 53 s, `build/time_ss_cold`). The band runs simulate 234 against 169 ns, and each run also costs some 8 s of start that does not scale with its length. Whole fits in one process at ss_cold took 6.97 minutes before (`build/oldwhole_ss_cold`) and 8.15 minutes after (`build/whole_ss_cold`), 17% more, with the ring runs at 102 and 176 s and the sampler decks at 289 and 286 s. The transistor bench's own fit at ss_cold took 14.27 minutes before the fix, beside its transistor deck; it was not run after.

## Lock point

Before the presets' band search moved to vmid (below), the model's lock point differed from the transistor run's at ss_cold and tt. The model's band rule counts at `filter_vmid` (0.754 V at ss_cold, 0.794 V at tt), as the logic does. There band 2 at ss_cold gives 694.36 MHz and band 7 at tt 696.80 MHz, both below the 696.875 MHz channel, so the model keeps them and locks at 0.779 and 0.794 V. The loop bench's presets count at a fixed 0.8 V, where both bands lie above the channel, and choose bands 3 and 8 at 0.936 and 0.889 V. At ff_hot both choose band 13, at 0.842 and 0.845 V. The fit holds its sampler and load decks at the model's lock vctrl, so the detector curve now comes from 0.779 V at ss_cold (0.860 V before) and 0.794 V at tt (0.840 V before).

`model/agreement.py` on the new parameters against the transistor runs above:

| Corner | Gain factor | Kick time-constant factor | step_error_pct | Before |
| --- | --- | --- | --- | --- |
| ss_cold | 0.731 | 0.865 | 26.9% | 20.6% (0.794, 0.825) |
| tt | 1.114 | 1.215 | 21.5% | 6.2% (1.010, 1.062) |
| ff_hot | 0.968 | 1.246 | 24.6% | 12.7% (0.873, 1.042) |

The row `model_agreement` (at most 20%) therefore misses at every corner on these runs. To see how much of this is the lock point, we ran the whole fit at tt again with its sampler and load decks held at the transistor run's vctrl (0.8886 V) in place of the model's own, a diagnostic that is not part of the fit (`build/forced_tt`). Against the same transistor run it gives a gain factor of 0.995 and a kick time-constant factor of 1.029, so `step_error_pct` is 2.9%. The same run at ss_cold, held at 0.9361 V (`build/forced_ss_cold`), gives 0.951 and 0.997, so 4.9%. With the band table right, the agreement at these two corners thus hangs on the detector being measured where the transistors lock, and the two band rules decide that. We did not run the diagnostic at ff_hot, where the lock points already agree. At ff_hot the lock points agree within 3 mV, and the parameters that changed there are the detector's curve (zero -4.50 to -1.19 ps, gain +3%) and the window delays (0.3 to 0.4%). Both come from decks that replay the ring run's tap waveform and window timing, which the plates also moved. We did not trace how these move the kick time-constant factor from 1.04 to 1.25.

## Presets' band at vmid

The loop bench's presets now search the band with vctrl at the bias block's vmid, which they read from the regulator's operating point (0.794, 0.754 and 0.834 V at tt, ss_cold and ff_hot), in place of a fixed 0.8 V. The logic's search holds vctrl at vmid through its count, so the presets now choose the band that the logic would. The transistor runs then lock on band 7 at 0.800 V at tt and band 2 at 0.785 V at ss_cold, where the model does, and keep band 13 at ff_hot. With the model fit beside each deck, `model_agreement` read 14.9% at tt (gain factor 1.149, tau factor 1.032), 14.0% at ss_cold (1.037, 0.860) and 23.9% at ff_hot (0.966, 1.239), schematic, run folders `build/w_CORNER/spec/loop/CORNER`. The miss at ff_hot is the one of the table above, and it is not traced.

## Not done

- The rise of the kick's time-constant factor at ff_hot, from 1.04 to 1.24 with the plates in place, is not traced.
- The loads, supply, regulator, step and measurement window of the two ring decks were not compared one at a time, because the plates alone accounted for the difference.
- The held-out bands 21 and 50 now miss the band fit by up to 1549 ppm (ss_cold), against 1250 ppm before. They lie at 390 and 232 MHz, below the 450 MHz channel.
