# Block fit and linear loop model

The models read one parameter set per corner. `model/fit.py` measures it from short transistor runs of the blocks at the corner that signoff hands to the `model` bench, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes `params.txt` into the run folder. Nothing is cached between benches, so every bench that needs the fit runs it again. `model/loop.py` turns the set into the loop's bandwidth and peaking, and `model/bench.py`, which `benches/loop.py model` runs as the `model` bench, runs both and then the model cases of `model/cases.py`.

## Fit runs

Each part is one ngspice deck in the folder `fit/` under the run folder, named after the part, with its log beside it. A deck fails the fit on any error line, on a transient operating point, on a missing output file or on a figure that no working block could give.

| Part | Circuit | Run | Gives |
| --- | --- | --- | --- |
| ring | bias, regulator, ring, divider and sampler as themselves, the top's kit dummies, the output buffers with 100 fF, the flag block, and the helper's input gates on the window | transients at 25 ps: a short band 0 run for the plates, 11 bands at 0.8 V in six runs, then three vctrl ramps and a held division cycle | `ring_f_band_*`, `ring_tune_*`, `win_*`, the tap waveform and the ring run's load on vctrl |
| dtc | bias, the top's reference buffer, DTC, and the input gates of sampler, comparator and helper on its output | 17 reference cycles at 50 MHz, trtol 0.2 | `dtc_delay_*` |
| filter | filter and bias | AC from 1 kHz to 100 MHz at 0.8 V, and the operating point | `filter_r`, `filter_c1`, `filter_c2`, `filter_vmid` |
| load | bias and the helper, enabled and idle, with the top's wiring capacitors on vctrl | AC at 20 MHz at the model's lock vctrl, added to the ring run's load there | `vctrl_load_capacitance` |
| sampler | bias, the top's reference buffer and DTC at code 32, sampler and comparator as themselves, the helper's input gates, taps replaying the ring, window as the divider places it | three decks of 14 or 15 reference cycles at a 28 ps maximum step and reltol 1e-4 | `smp_*`, `pulse_delay` |
| comparator | StrongARM with 2 kOhm and 50 fF on each input | a staircase of 61 decisions, then 41 finer ones | `cmp_offset_v` |
| helper | helper and bias | four edges at 50 MHz: inside the window to clear the flops, 6 ns early, 6 ns late and inside again | `cp_up_a`, `cp_dn_a` |
| bias | bias, regulator with the ring's current as a resistor, and the preset filter | 40 us from the enables | `bias_settle` |
| flags | flag block on vreg at the regulator's operating point | DC sweeps of vctrl from 0.3 to 0.6 V and from 1.0 to 1.3 V | `flag_low_v`, `flag_high_v` |

`python3 model/fit.py --parts ring,dtc` runs some parts and those that they need (the sampler needs the ring, the DTC and the filter, the load the ring and the filter, the comparator the sampler). Only a whole fit writes a parameter file. The ring part also offers two functions to other benches:

- `ring_frequency(setup, band, vctrl)` gives the frequency of the loaded ring with the regulator settled, from one short run. With `seen_at` it gives what a run at that maximum step reads instead.
- `ring_setting(setup, values, target)` starts from the band and vctrl that a parameter set predicts and searches vctrl with `ring_frequency` until the ring is within 30 ppm of the target.

Each `ring_frequency` run takes about 110 s here. As a check of the band table and the tuning curves together, the tt parameter set put 696.875 MHz at band 9 and 0.8328 V, and a `ring_frequency` run there read 67 ppm low. One secant step brought it to 0.8330 V and within 1 ppm (run folder `build/fit/dev_tt`, schematic).

Every deck starts with the same `.spiceinit` that signoff gives its own decks. Without `ngbehavior=hsa` the expansion of the ring's loads alone took 18 to 26 s a run.

## Order of the runs

On one job, the default, the runs go one after another in the order of the table above, with the regulator's operating point after the band run. The transistor loop bench runs the fit this way beside its own deck. With `--jobs N` up to N runs go at once, each a separate ngspice process on one thread, and each run starts as soon as the results that it takes are in. Where several could start, they start in this order:

| Run | Takes |
| --- | --- |
| bands, then the regulator's operating point | |
| tuning | band table and ring loads from the band run |
| dtc, filter | |
| sampler, three decks | window timing, tap waveform and tuning curves from the tuning run, band table, the DTC's delay at code 32, preset level |
| comparator | held common mode from the sampler |
| helper | |
| bias | ring current from the band run |
| flags | vreg at the regulator's operating point |

The sampler runs at the vctrl where the model locks on the loop channel, so it waits for the tuning run. Its offsets are shared between three decks, each with its own warm-up, which go side by side on three jobs, and the curves are put together once all three have ended.

Each run returns its own values, and they are merged in the order of a one-job run, so the parameter file does not depend on the number of jobs. The first run that fails ends those still running, and the fit fails.

The model bench runs the fit on three jobs. It then runs the two starts side by side, and after them the model cases on three jobs (`model/cases.py --jobs 3`). The starts took about a second at tt, so the cases follow them. Every line is printed in the order of a one-job run.

The code is split by block, and `model/fit.py` keeps every name that other code imports from it:

| Module | Contains |
| --- | --- |
| `model/fit.py` | command line, order of the runs, parameter file |
| `model/fit_deck.py` | corner, deck runner, top wiring, sources |
| `model/fit_ring_run.py` | ring decks: loads, plate start, runs split where a plate would open, cycles |
| `model/fit_ring.py` | band table, tuning curves, window, regulator, `ring_frequency`, `ring_setting` |
| `model/fit_detector.py` | DTC, sampler and comparator |
| `model/fit_blocks.py` | filter, helper, bias and flags |

## Ring

The ring is measured with every load of the top, read from `spice/pll_core.sp`: the divider's clock phases, the sampler's tap phases, the kit cells on the other phases and the buffers. The divider runs at a fixed modulus of 13 and the sampler is idle, so their input inv_2 carry their own loads as in the loop.

We met four effects that each moved the frequency by more than 0.1%:

- **Open band plates.** A plate whose switch is off floats on its MIM capacitor and follows its node by a share of 0.90 to 0.93, with its low peak near ground. A plate that opens while its node is high (or that the operating point leaves at ground under a high node) swings 1.4 V below the node, clamps on its switch, and creeps back over microseconds. Its junction then slows the ring by up to 2% at ss_cold. Every run therefore starts each open plate at that share of its held node, and no run opens a plate once the ring runs. A new run starts wherever a band would open a plate. The share is read on band 0 in a 9 ns run before the bands.
- **Start of the regulator.** The ring starts from a held phase, and the held top draws a different load from vreg than the running one (1.13 against 1.43 mA at tt, most of the difference in the output buffers' input stages). A first 4 ns run reads both, and a sink switched off within 20 ps makes up the difference at the operating point. The tuning run takes both loads from the band run.
- **Regulator recovery.** vreg still moves by a few mV over the band run as the load follows the frequency. Every cycle is referred to the regulator's operating point at the ring's load, along one supply gain fitted to all held cycles of the run (log f against vreg, one intercept a segment). The gain came out at 1.2 to 1.7 /V over repeated runs at tt before the plates were started right, and at 2.0 /V at ss_cold after.
- **Time step.** At a fixed 25 ps step trap reads the ring slow by 6.4 (step x f)^2, which is 1700 ppm at 28 ps and 577 MHz against a 14 ps run. Each frequency is raised by that amount.

The band table comes from nine bands (0, 1, 2, 4, 8, 16, 32, 42 and 63) fitted as a period T0 + D + k D^2, where D is the sum of the weights of the bits that are set. Bands 21 and 50 are measured but held out of the fit. The bands run in six chains, each band setting every bit of the one before (0, 1, 21 and 63, then 2 and 42, 4, 8, 16 and 50, and 32), so that a run only closes plates. The first cycle after each band change is dropped, because the plates that it closes still carry their charge.

The tuning curves are taken on the bands nearest 450, 575 and 700 MHz in the table, in one run where each band sets the bits of the one before and in more runs where it does not. vctrl ramps from 0.38 to 1.22 V over 18 cycles, and f/f(0.8 V) at 0.45, 0.6, 0.7, 0.8, 0.9, 1.0 and 1.15 V comes from a local quadratic over 0.1 V either side. The model interpolates between the curves in log frequency.

The 700 MHz band first holds 0.8 V for 17 cycles. From that stretch come the window's timing (the ring edges that open and close it are named by the phases in the top, and the delays are measured from their differential crossings to the window's half-supply crossings) and one period of the tap pair, cut to a PWL within 5 mV and stretched to 696.875 MHz.

## DTC

Sixteen codes are measured: 0, 1, 2, 4, 8, 16, 32, 64, 127, 95, 63, 31, 42 and 85 for the fit, and 21 and 106 held out. The fit is an offset, one weight for each code bit and a bow (c/127)(1 - c/127). Measured codes keep their own delay and the others take the fit. The delay runs from refb at half supply to the DTC output at half supply, with the code launched on the falling reference edge as in the loop.

## Sampler and comparator

The DTC edge is placed at offsets from the sampled tap crossing: 6 ps steps within 48 ps of zero for the gain, and 50 ps steps from 8% of a period before the window opens to 8% after it closes. The edge comes from the DTC itself at code 32, launched through the top's reference buffer by a 50 MHz reference, so each cycle lasts a reference period and smp carries the DTC's own edge as in the loop. Each reference edge is placed from the DTC run's delay at that code, and the offset is read from the edges that the deck gives. The taps replay the ring's waveform for two periods before and one after each sampled edge and hold at tap_p's low plateau in between, because the sampler's tap path keeps no state beyond the last two edges. The window edges sit where the ring run found them, with the rise time measured there, except for a DTC edge that lies within 150 ps of a window edge or beyond it. Its window opens or closes 150 ps beyond the DTC edge, because the model applies its own window, which is wider in time at the lower channels, and the curve there must hold the detector's charge rather than the cut of the loop channel's window.

The output is held at the vctrl where the model locks on 696.875 MHz by its own band rule (`loop.ring_setting` on the band table, the tuning curves and `filter_vmid`), and the decks run at a 28 ps maximum step, twice the transistor loop's, with reltol at 1e-4, because one deck at ff_hot stopped with a time step too small at the default. At 28 ps the charge lies within 0.016 to 0.026 fC rms (0.069 fC at most) of the curve at 14 ps at the same offset, and the zero within 0.6 ps, for 30% less processor time; a change of reltol to 1e-3 moves the curve by as much. In the whole fit the gain reads 0.7 to 4.1% lower than at 14 ps (Results; note on the loop phase's throughput). The offsets are shared in ascending runs between three decks, each with two warm-up cycles at zero offset. The charge is read from the sampler's own output source over each cycle, the held difference at the comparator's internal evaluation clock (`xcmp.cke`), and the sign just before the next cycle. Inside the window every early offset must source charge and give sign 0, and every late one must sink charge and give sign 1, away from the zero by a tenth of the window.

The sampler was measured before with a kit buf_4 for the DTC edge, cycles of six ring periods, the output at 0.8 V and a 50 ps maximum step. That curve put the detector's zero 1.7% of a period from the loop's at ss_cold and gave 0.25 to 0.76 fC rms of error against the loop's charges. The note on the model's detector curve gives the runs.

The pulse delay is the time from the DTC edge to the middle of the charge that follows the error. Each cycle gives its charge and the first moment of the output current in time from its DTC edge, over the same span, and the delay is the slope of a straight line of moment against charge over the fine offsets (within 48 ps of the sampled edge). A charge that is the same in every cycle, such as the injection at the clock edges, moves only the line's intercept. The models deliver each cycle's charge as one packet at that delay.

The comparator's offset comes from a staircase of input differences at the held nodes' common mode, one decision a step. Where the decisions go both ways over more than one step, the middle of that span is written and its width is printed as `fit_cmp_span_mv`.

## Other parts

- **Filter.** R, C1 and C2 are a least-squares fit of the series R-C1 with C2 across to the admittance from 1 kHz to 100 MHz. The kit's devices fit it within 0.02%. C1 therefore follows the netlist, and the planted fault below moves it.
- **Load on vctrl.** The kick of each pulse lands on C2 and on every gate and junction that the top hangs on vctrl, which add 10 to 14% to C2 in the fit. The ring run drives vctrl from a source, which also carries the ring's tuning devices, the sampler's output and the flag block's inputs. Over the 700 MHz band's ramp the source's charge and vctrl are each averaged over a ring cycle, which takes out the ring's ripple, and the load is the step of the one over the step of the other between neighbouring cycles, read at the model's lock vctrl from a local quadratic. The helper's output and the top's wiring capacitor on vctrl are not in that run, so an AC run at the same vctrl adds them. A block or element on vctrl that neither run holds fails the fit. The models add `vctrl_load_capacitance` to `filter_c2` wherever C2 appears.
- **Helper.** Each pump current is the mean over the middle 3 ns of a 6 ns pulse, so the switching charge is left out. The edge inside the window must leave the pump within 5% of a pulse's charge.
- **Start.** `bias_settle` is the later of the times at which vreg and the preset vctrl stay within 1 mV of their final values. The preset vctrl is the slower one because of the vmid source.
- **Flags.** The thresholds are the vctrl at which the nodes that the flag flops sample cross half supply in a DC sweep. A DC sweep leaves out the preamplifiers' 200 ns lag, which the vflags bench reports apart.

## Interpolation and fit errors

Each run prints its own errors in the bench log. The figures below are from the runs named in the results table.

| Quantity | Measured | Derived | Error of the derivation |
| --- | --- | --- | --- |
| band frequency | 11 bands | 53 bands from the bit-weight fit | fit bands 110 to 490 ppm, held-out bands 590 to 1540 ppm |
| tuning ratio | every cycle of each ramp | 7 points from a local quadratic | cycles within 90 to 110 ppm of the curve |
| DTC delay | 16 codes | 112 codes from the bit-weight and bow fit | fit codes 0.5 to 2.2 ps, held-out codes 1.4 to 2.4 ps (under 0.09 LSB) |
| sampler curve | 36 or 37 offsets | linear between them in the models | |
| filter | 51 AC points | R, C1, C2 | within 0.002% (0.012% with the C1 fault) |

The held-out bands miss by more than the fit bands, and we put most of that down to the regulator rather than to the fit's form. vreg moves by up to 4 mV over the band run, and a supply gain fitted across bands (1.0 to 1.5 /V at the three corners) refers each band to the settled regulator. The tuning ratios are taken on one band each, so that error largely cancels in them.

## Loop model

`model/loop.py` models the timing error e (DTC edge minus VCO edge) once a reference cycle. The sampler delivers -K e as an impulse of charge `pulse_delay` after the sample, where K is the slope of the measured charge within 2% of a 700 MHz period of its zero. The filter spreads that charge over C2 and the load on vctrl and, through R, over C1, and the oscillator turns vctrl into e at kvco/f seconds per volt-second. The open loop is then exact in z for charge impulses:

- L(z) = (kvco/f) K G(z) / (z - 1), with G(z) the integral of the filter's impulse response over each reference cycle after the pulse.
- The closed loop is L/(1 + L), evaluated on the unit circle up to 25 MHz.

There is no 1/N, because the sampler compares the DTC edge with a VCO edge directly. The loop locks at each of 450, 575 and 700 MHz on the band whose frequency with vctrl at the preset level (`filter_vmid`) is nearest, as the band search counts there and keeps the nearer band, and at the vctrl where that band's tuning curve meets the target. kvco is the slope of the curve there.

The continuous form (kvco/f) K Z(s) / (T s) is printed beside the sampled one. Its proportional path lacks the half cycle of delay that the sampled one has, so the two part by about f/f_ref: 0.3% in bandwidth at a 20 kHz natural frequency and 3% at 200 kHz. At the design's crossover near 1.35 MHz the sampled form is the one that counts.

The bench prints, at each of the three frequencies:

| Figure | Meaning |
| --- | --- |
| `bandwidth_mhz` | closed-loop -3 dB frequency |
| `peaking_db` | largest closed-loop gain |
| `crossover_F_mhz`, `phase_margin_F_deg` | open-loop unity crossing and its margin |
| `peak_frequency_F_mhz` | where the peaking sits, for the spur sweep's peaking channel |

`loop.simulate` runs the same loop cycle by cycle, with the measured charge curve in place of the slope if wanted, and `loop.settling_time` gives the time from a start 5% of a period late until the lock rule of the settling run holds. The tests hold the model to the textbook type-II loop (the -3 dB bandwidth formula, the 2.09 dB peak at a damping of 0.707, and the crossover and phase margin), and hold the time-domain run to the z-domain transfer.

## Model agreement

`model/agreement.py` compares the model with the loop bench's transistor run. The model starts from the run's measured state (vctrl, the zero node, the first sampled error and the ring's frequency before the first pulse) with the run's codes and the DTC's delay at each code. Its own cycle equations are then fitted to the run's ten sampled errors and ring frequencies, with the proportional gain (detector, R and ring together) and the kick's time constant (R times C2) free. `step_error_pct` is the larger departure of the two fitted factors from 1, and the fit's residual is printed beside it. `tests/test_agreement.py` holds the known answers: 0.75 and 1.33 times the detector gain, the ring gain, R alone and C2 alone each read over 20%, and a factor of 1.15 put into cycles that the model made is recovered within 2%.

## Results

Model bench on the schematic fit with the sampler decks at 28 ps, from the CI run of 51d565e (the fit made beside each transistor run on two jobs, with the machine full):

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| bandwidth at 450, 575 and 700 MHz (MHz) | 2.14 to 2.37 | 1.25 to 2.13 | 2.49 to 2.52 |
| peaking (dB) | 0.72 to 0.77 | 0.68 to 0.96 | 0.79 to 0.80 |
| worst fractional spur (dBc) | -39.0 | -44.3 | -46.0 |
| cold starts locked | 6 of 6 | 6 of 6 | 6 of 6 |
| detector gain (fC/ps), zero (ps) | 0.0287, +22.9 | 0.0235, -4.2 | 0.0310, -1.8 |
| pulse delay (ns) | 2.29 | 4.16 | 1.32 |
| load on vctrl (fF) | 119.7 | 117.0 | 117.5 |
| fit minutes, wall | 22.6 | 24.1 | 21.5 |

With the sampler decks at 14 ps (CI run of eaddd21) the detector gain was 0.0289, 0.0245 and 0.0315 fC/ps and the zero +23.2, -4.4 and -1.2 ps, so the larger step reads the gain 0.7, 4.1 and 1.6% lower; the model bench's figures before it were 2.15 to 2.39, 1.30 to 2.23 and 2.53 to 2.55 MHz, 0.76, 0.93 and 0.79 dB and -39.0, -44.1 and -45.7 dBc (`build/i19/model_CORNER`).

The notes on the fit's band plates and on the kick's timing and the load on vctrl give the other figures of the earlier runs (`build/r_CORNER`), the note on the sampler's gate-line resistors compares these runs with the design before them, and the README gives the figures of the sign-off run.

## Planted fault

`tests/faults/filter_c1.patch` draws C1 30 x 3 um in place of 30 x 30 um, which leaves it at 4.2 pF at tt. The filter part reads it from the netlist, so the loop model's peaking rises past the specification's 2 dB.

We applied the patch with `patch -p1` to a copy of the project outside the repository and ran the model bench there at tt (`signoff sim signoff/skystrobe.toml model --corner tt`, run folder `build/fit/fault_tt` in that copy, schematic). The filter part read C1 = 4.207 pF, and the model gave:

| Channel | bandwidth_mhz | peaking_db | phase margin (degrees) |
| --- | --- | --- | --- |
| 450 MHz | 2.63 | 6.54 | 30.1 |
| 575 MHz | 2.67 | 6.47 | 30.3 |
| 700 MHz | 2.40 | 6.94 | 28.5 |

The peaking row fails at every channel, while the bandwidth row still passes. The fault was run at tt alone.

## Caveats

- The transistor bench and the model bench of a corner take one fit between them: the first to need it makes it and stores it, and the other takes it (`benches/store.py`, note on the CI run time). On the slower host of the CI run of 4249195 the fit took 24.6 processor minutes at tt (build/i19/model_tt).
- The fit takes 11 to 12 CPU minutes a corner on this machine with the other benches running (13 minutes of wall time), over the 8 minutes it was meant to take. The band run takes about 4.5 of them, the tuning run 3.5 and the sampler 3. The note on the fit's run time shows where this time goes and which simulator options were tried. The whole model bench, with the model cases, took 16 minutes at tt, 17 at ff_hot and 25 at ss_cold, where the cases that do not lock run to their time-out. On three jobs the fit took 4.0 minutes of wall time at tt and the whole bench 4.5, against 5.6 and 7.8 on one job on the same machine, and 4.8 and 5.5 against 6.1 and 7.6 at ss_cold (run folders `build/par2_tt`, `build/orig/build/base_tt`, `build/par_ss_cold` and `build/orig/build/base_ss_cold`, schematic). With the sampler driven by the DTC in three decks at 14 ps, the fit on three jobs took 5.1, 7.3 and 5.4 minutes of wall time at tt, ss_cold and ff_hot (the whole bench 5.7, 8.0 and 6.1), where main's code took 4.1, 3.2 and 2.6 (5.0, 3.8 and 3.1) on the same machine. The run folders are named in the note on the model's detector curve (schematic).
- The DTC's and sampler's loads from the other blocks are their input gates, not the whole blocks. The sampler and the DTC are whole in the sampler's run.
- At the held nodes' common mode (1.54 V at tt, 1.67 V at ff_hot) the StrongARM decides both ways over 13 mV at tt and 21 mV at ff_hot on an ascending staircase, while at ss_cold (1.33 V) it turns cleanly. The model takes the middle of the span as the offset.
- No mismatch is simulated, so the comparator's offset is systematic only.
