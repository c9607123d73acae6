Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Each finding below keeps its number from that review (R1 to R12). A second reading of the plan later raised five cases against the logic's step table and the helper's count (L1 to L5). The first closed loop was then read against its netlists, its loop bench and its lock transient (F1 to F5), and the two-run loop scheme that followed was read once more (V1 to V4). The landing that built the logic, the models and the two loop benches was then read as a whole, with fresh runs (W1 to W11), and the amended loop runs were read once more against a cycle-by-cycle phase model (X1 to X5). The block netlists were then read against the kit (Y1), and the documents against the delivered design (Y2). The table gives the failing case, its severity, the fix, and the test or run that covers it. Where the covering run is not built yet, or its row is not met, the finding stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - R 20 kOhm with C1 16 pF put the zero at 0.5 MHz. Peaking stayed above 1.6 dB and reached 3.9 dB at the fast corner and 450 MHz.
     - bandwidth and peaking
     - C1 near 40 pF (zero near 0.2 MHz), C2 near 1 pF, crossover near 1.35 MHz, loop gain spread within 2.4:1. Built into ``spice/filter.sp``.
     - ``pump`` bench prints the filter's zero and pole. The model bench gives ``bandwidth`` and ``peaking`` at 450, 575 and 700 MHz at every corner, and ``fault_filter_c1`` (C1 at a tenth) must move ``peaking``. R rose to 24 kOhm to hold the slow corner's 450 MHz bandwidth (see the note on that bandwidth).
   * - R2
     - The helper was silent for errors under one VCO period while the sampler pulls the right way only within half a period, so half of random starts settled a period off.
     - lock and cold start
     - One window, a quarter period each side of the sampled edge, gates the pulser and is the helper's silent zone.
     - ``detector`` bench (charge with the window low), ``pump`` bench (charge with the edge inside the window), ``settle`` and ``loop`` benches (helper silent in lock), model bench (early and late starts of 5%, ``model_start_early`` and ``model_start_late``, and the cold starts of ``cold_start``).
   * - R3
     - A short DTC pins the gain word at its rail, but sign-LMS dithers off the rail, so a 256-cycle clip never happens and the range flag never rises.
     - out-of-range flag
     - ``gain_range`` is set when one VCO period needs more than 127 codes, or when K stays within one step of a rail for 256 updates.
     - RTL test ``tests/rtl/tb_pll_logic.sv`` (true gain beyond the rail), and the logic bench's ``non_converging_dtc`` case (GAIN_RANGE set, K at its rail), which ``fault_lms_inverted`` must fail.
   * - R4
     - On near-integer channels sign(r - 1/2) holds for thousands of cycles, so comparator offset walks K to a rail.
     - fractional spur, false range flag
     - Sign-LMS on the residue passed through a digital replica of the loop's error transfer. An integer channel holds K.
     - RTL test (integer channel holds K, gain too high and too low). The model bench's spur sweep at F = 1/4096, 1/256, 1/64 and 63/64 (``fractional_spur``).
   * - R5
     - 5-bit bands left the target a whole step from a band's centre, ACQUIRE had no exit and warming after lock ran vctrl out of its window.
     - lock at the slow corner, lock on warming
     - 6-bit bands, the neighbour band counted and the nearer kept, ACQUIRE timeout, loss of lock back to BAND, vctrl edge flags.
     - Bands: ``vco`` bench. The sequencer keeps the fastest band that is not faster than the channel at vmid, and the loop benches' presets keep the same band (see the note on the band choice). ``tests/rtl/tb_pll_sequencer.sv`` (band choice, ACQUIRE time-out, loss of lock), the logic bench (relock from each vctrl edge, loss of lock and recovery, ACQUIRE time-out) and the ``vflags`` bench (edge flags' trip points, delay, kick and current).
   * - R6
     - The fractional spur budget ignored closed-loop peaking and reached -34.6 dBc at the fast corner and 450 MHz.
     - fractional spur
     - With the R1 filter and a 0.5% gain error and 0.3% INL bow budget, -42 dBc. The sweep places an offset at each corner's peaking frequency.
     - Model bench: the spur sweep adds a channel whose fractional offset lies on each corner's peaking frequency from ``model/loop.py`` (``fractional_spur``).
   * - R7
     - The ring's supply gain is 1.2 to 1.8 /V, so 26 dB of rejection left 28 ps peak-to-peak for the ripple case.
     - supply jitter
     - 30 dB or more at 10 MHz at every corner, about 250 pF of MOS decoupling, pass gate held to vdd at high frequency.
     - ``ldo`` bench (rejection at 10 MHz), ``vco`` bench (supply gain), ``ripple`` bench (jitter with 10 mV of 10 MHz ripple on vdd) at every corner.
   * - R8
     - SKY130 is slower cold than hot at 1.5 V, so ss hot and ff cold corners would hide the range limits.
     - output range
     - Corners ss_cold and ff_hot, band span 300 to 1020 MHz at typical.
     - ``vco`` bench at every corner. The crossings target is not built yet.
   * - R9
     - DTC range scales with R x C, which falls to 0.74 of typical at the fast corner.
     - DTC range
     - Range aimed at 3.2 to 4.0 ns at typical.
     - ``dtc`` bench at every corner.
   * - R10
     - With the code a cycle behind the modulus, the sampled error looks clean while every non-carry DTC edge lands a period outside the window.
     - a lock-breaking slip passes the lock rows
     - Lock also requires each DTC edge inside the divider window (VCO edges between window openings equal the modulus issued) and a silent helper, on every cycle of the transistor run.
     - ``pllmeas.loop_lock`` in the ``loop`` bench, and ``tests/test_loop_lock.py`` (a count one off, the modulus a division late, two edges in one window and a window displaced on the cycle with the other modulus each fail).
   * - R11
     - The divider clock and the tap buffer loaded only p0 and n0, which moved the quarter spacing by 5 to 6 ps before mismatch.
     - quadrature
     - The divider clock, the sampler tap and a dummy on every other node each present one kit inv_2.
     - ``spice/pll_core.sp``, the ``vco`` bench and the ``quadrature`` bench carry every load. The quadrature bench's 30 samples at tt all find a band near 700 MHz and keep every spacing within the window (see the notes on the quadrature bench and on the bias reference under mismatch).
   * - R12
     - A 0.1-period step put 0.45 V on the held node, beyond the transconductor's linear range.
     - model agreement
     - The start error is 0.05 of a period, inside the sampler's linear range of at least 0.06 of a period.
     - ``detector`` bench (linear range, ``detector_linear_range`` rows), ``settle`` bench (start error), and ``model_agreement`` in the ``loop`` bench.
   * - L1
     - Integer channels (9.0, 14.0) never leave TRACK, because each gear waits for residue wraps that never come. Just below an integer the gear ends after 4096 cycles with few useful updates.
     - cold start on integer channels
     - Time each gear by 64 periods of min(F, 1 - F), at least 4096 cycles, and 4096 cycles alone when F is 0.
     - ``tests/rtl/tb_pll_sequencer.sv`` (integer and near-integer gear lengths), the logic bench's ``integer_9_0`` and ``integer_14_0`` cases, and the model bench's cold starts at 9.0, 14.0 and 12 + 4095/4096 (``cold_start``).
   * - L2
     - A relock enters BAND with vctrl still at the edge that caused it, so the search keeps the same band and the loop relocks with no range left.
     - relock
     - Hold the filter preset to vmid through BAND and release it on entry to ACQUIRE.
     - The logic bench's ``relock_low_edge`` and ``relock_high_edge`` cases, which must find vctrl back within the edge flags' thresholds after the relock.
   * - L3
     - The gears move K by about 64, 16 and 4 in 4096 cycles, far less than the 248 steps between typical and fast DTC gain, so LOCKED is set with K 17% low.
     - fractional spur after lock
     - Scale mu so the first gear can cross the DTC spread, leave TRACK only when K has settled, and start the spur run from K's reset value.
     - ``tests/rtl/tb_pll_logic.sv`` (gear 0 moves K from 560 to 860 and back at F = 1/64 in one gear), and the model bench's spur sweep, which starts every case from K's reset value (``fractional_spur``).
   * - L4
     - ACQUIRE needs 64 hits in a row, but with K 30% off each wrap jumps the DTC edge out of the window, so ACQUIRE times out forever at F = 1/64.
     - cold start at the slow corner
     - Run the first LMS gear during ACQUIRE. Cold starts at F = 1/64 and 63/64 at the slow and fast corners.
     - The logic bench's ``acquire_k_30_high`` and ``acquire_k_30_low`` cases, and the model bench's cold starts at F = 1/64 and 63/64 at every corner (``cold_start``).
   * - L5
     - Band search uses a frequency count that no port or circuit provides. The reference domain cannot count 21 to 113 MHz divider edges.
     - band search
     - A counter clocked by the divider output, stopped before the reference domain reads it, with that clock constrained in the flow.
     - ``rtl/band_counter.sv`` counts on the divider output, stops itself one edge after its gate falls, and hands back an acknowledge through two flops, so the reference domain reads a count that is still. ``tests/rtl/tb_pll_sequencer.sv`` checks the band choice from that count, and the transistor deck drives the counter from the divider through the co-simulation. Its clock constraint in the logic's flow is not built yet and stays on ``signoff/pending``.
   * - F1
     - The divider's retiming delayed the window by 313, 391 and 255 ps (tt, ss_cold, ff_hot) against a 359 ps quarter period at 696.9 MHz, with p2 sampled. At ss_cold the sampled edge lay outside the window at zero error, and at tt a start 5% early left it.
     - lock at the slow corner, one-sided capture at tt
     - The flop leaves the window path, and the divider runs on n3 and p3 while the sampler keeps p2 (see the note on window centring). The worst window centre lies 6.1% of a period early (ff_hot, 444 MHz) and 1.7% late (ss_cold, 711 MHz), against 12.5% (``divider`` bench, schematic, build/window/div_tt3, div_ss3 and div_ff3).
     - ``window_centring`` in the ``divider`` bench at 450 and 700 MHz at every corner. Starts 5% early and 5% late in the model bench (``model_start_early``, ``model_start_late``), and ``make lock-early`` for the settling run at tt.
   * - F2
     - The detector's linear range was about 3% of the period at ss_cold, under the 5% start error and the 6% of R12, and the detector bench failed there.
     - lock and model agreement at the slow corner
     - The sampler's output stage was rebuilt (lvt switch pairs, a follower of vctrl onto the dummy node, make-before-break drive). The range is 11.6, 10.4 and 10.6% of the period with the window centred, at least 7.3% with it an eighth early or late, and at least 8.7% at 450 MHz (``detector`` bench, schematic, build/detector/fin3-tt, fin3-ss_cold and fin3-ff_hot).
     - ``detector_linear_range``, ``detector_linear_range_early``, ``detector_linear_range_late`` and ``detector_linear_range_450`` (at least 6%) in the sign-off run, with the detector's gain, zero and sign rows.
   * - F3
     - In the tt lock the sampled error drifted from -2% to +3.5% of the period over the last microsecond, and the error was read from a fitted detector zero.
     - lock passes while still settling
     - The settling run measures every cycle's charge into the filter and splits the offset from the detector's zero into the charge zero, the metered leakage of the helper and edge flags, and the unmetered rest. Its lock rule holds the mean of the last 16 cycles within 0.5% of the period of the 16 before. In the settling runs build/ws_CORNER (schematic) the drift between the two halves was -0.48, -0.49 and -0.49% of the period at tt, ss_cold and ff_hot, and the worst error of the last 16 cycles +2.70, -2.13 and -2.45%.
     - ``lock_settling`` in the ``settle`` bench at every corner, which prints the static offset and its parts, and ``tests/test_pllmeas.py`` (drift bound, both signs).
   * - F4
     - The loop bench took 93 minutes a corner, and a rerun on a shared machine hit its 116-minute bound before ``lock_typical`` was measured.
     - nothing more fits in CI
     - Two benches that run side by side, each from its own presets, cut as W1 and X3 give. With the six runs side by side on eight cores, the transistor run took 12.6 to 14.1 minutes a corner and the settling run 11.8 to 13.7 (build/w_CORNER and build/ws_CORNER, schematic).
     - ``run_minutes`` and ``processor_minutes`` of both benches, under their 30-minute bound in sign-off.
   * - F5
     - ff_hot missed at 6.1% of the period and ss_cold gave no figure.
     - ``lock_corners``
     - F1 to F4, W1 to W4 and X1 to X5. The transistor run locks at tt, ss_cold and ff_hot with every part of the lock rule met, and the settling run locks at every corner in 23 to 29 cycles (build/w_CORNER and build/ws_CORNER, schematic).
     - ``lock_typical`` and ``lock_corners`` in the ``loop`` bench and ``lock_settling`` in the ``settle`` bench at every corner.
   * - V1
     - A settling run that kept every block but the oscillator and divider as transistors still cost about 26 ms a step, so two starts and the transistor run in sequence would take 110 to 120 minutes a corner.
     - CI over its limit
     - The runs are separate benches that run side by side, each from its own presets, and the early start moved to the model bench and ``make lock-early``. W1 and X3 then cut each run to within its 30-minute bound.
     - ``run_minutes`` printed by each bench, and CI's own minutes printed last by ``.ci/run``.
   * - V2
     - The behavioural oscillator was fitted to a vco run with stand-in loads, which left the whole top 790 ppm fast, so a transistor run started from the settling state drifted by 5 to 6% of the period in ten cycles.
     - model agreement
     - The settling run's ring is fitted to a run of ``pll_core`` with every real load, started from the oscillator's settled state at the final preset vctrl (see the note on the loop's transistor run). The model starts from the transistor run's measured state (vctrl, the zero node, the first sampled error and the ring's frequency before the first pulse), as W3 asks.
     - ``model_agreement`` in the ``loop`` bench, and ``tests/test_agreement.py``.
   * - V3
     - Ten cycles started in lock never tested the transistor divider, so a divider that applies the modulus one division late would pass.
     - a broken divider passes both lock rows
     - Window, count and helper are checked on all ten transistor cycles. The modulator starts so that the cycle with the other modulus and the cycles on either side of it lie inside the ten (W10).
     - ``pllmeas.loop_lock`` in the ``loop`` bench, and ``tests/test_loop_lock.py`` (a window displaced on the cycle with the other modulus, the modulus a division late, a count one off, the helper once and a window that closes at the DTC edge each fail).
   * - V4
     - The largest per-cycle phase difference after a step read only 16.5% for a model with 1.45 times the loop gain.
     - model agreement blind to gain errors
     - The per-cycle comparison was replaced by the fit of W3 and X4, with the loop's proportional gain and the kick's time constant free.
     - ``tests/test_agreement.py``: 0.75 and 1.33 times the detector gain, the ring gain, R alone and C2 alone each read over 20%.
   * - W1
     - The plan's transistor run of 10 + 25 cycles and its 32-cycle settling rule cost 52 to 62 processor minutes of ngspice a corner, so both loop benches stopped at their 30-minute bound and no lock row had a figure.
     - no lock row signed off
     - The transistor run is ten cycles, its 0.05 start error being the phase step, with the model fit in a second process beside the deck. The settling run stops once the 16-cycle rule holds, or after 38 cycles, from presets run side by side.
     - ``run_minutes``, ``processor_minutes`` and ``deck_seconds_per_ns`` of both loop benches at every corner, each under the benches' 30-minute bound in sign-off (see the note on the two loop runs).
   * - W2
     - The ring started a few hundred ppm off the channel, which moved the sampled error by up to 0.49% of a period a cycle, so a correct detector showed corrections of the wrong sign when judged on the next error.
     - a correct loop fails ``lock_corners``
     - The correction is judged where it is made: the charge of every pulse (the step of vctrl across it) must reduce its error wherever that error lies more than 1% of the period from the detector's zero, and the ring's first response must reduce the step.
     - ``pllmeas.loop_lock`` in the ``loop`` bench, and ``tests/test_loop_lock.py`` (starts 400 ppm off either way pass, an inverted detector fails).
   * - W3
     - ``step_error_pct`` divided by the transistors' first correction after the step, which the DTC's quantization cut to 0.68 ps at tt, so it read 441.6%.
     - the model figure says nothing
     - The ten transistor cycles are fitted with the model's own equations, proportional gain and the kick's time constant free, and the figure is the larger departure of the two (``model/agreement.py``).
     - ``model_agreement`` in the ``loop`` bench, and ``tests/test_agreement.py`` (0.75 and 1.33 times the detector gain, the ring gain, R alone and C2 alone read over 20%, a factor of 1.15 is recovered within 2%). Met at ss_cold (13.4%) and missed at tt (49.3%) and ff_hot (34.4%, CI run of 51d565e, schematic), where it stays on ``signoff/pending``.
   * - W4
     - The behavioural divider ran inside the co-simulation and took every ring edge, and every settling run printed 84 to 95 time reversals and was void.
     - ``lock_settling`` could never pass
     - The behavioural divider and window are XSPICE digital models outside the co-simulation, which now sees only reference-rate events.
     - ``cosim_reversals`` printed by both loop benches at every corner.
   * - W5
     - The quadrature bench aimed each mismatch sample at 700 MHz by its band alone, so a sample whose bands straddle 700 MHz printed no spacing.
     - quadrature unmeasured for some mismatch draws
     - Each sample is to be set to 700 MHz by vctrl within its band. Not built yet. It belongs with the gain calibration, comparator and quadrature work.
     - ``quadrature_band_straddle`` on ``signoff/pending``.
   * - W6
     - The sign-LMS ended 0.8 to 1.0% below the DTC's gain at F = 1/4096 and 1/64 at tt, so the fractional spur kept only 3.2 dB of margin.
     - fractional spur margin
     - The source of the bias is to be found and removed. Not built yet. It belongs with the gain calibration, comparator and quadrature work.
     - ``gain_calibration_bias`` on ``signoff/pending``.
   * - W7
     - The drawn DTC's INL is 0.85% of range at tt and 0.47% at ff_hot, and its code-0 delay at ss_cold pushes the last codes past 9 ns.
     - fractional spur and DTC range on the layout
     - Every row is to be re-read from the extracted netlist. It belongs with the DTC layout work.
     - ``dtc:spec:dtc_range`` and ``dtc_extracted_in_benches`` on ``signoff/pending``.
   * - W8
     - Lock takes 0.33 ms on most channels but 15.7 ms at 12 + 4095/4096, because each gear waits 64 periods of the residue.
     - a PHY that changes channel waits 16 ms
     - None needed by the specification. The datasheet is to state lock time by channel.
     - Model bench cold starts. The datasheet is on ``signoff/pending``.
   * - W9
     - The model bandwidth at tt is 3.14 to 3.22 MHz against the 2 MHz nominal, a spread of 2.7:1 over corners against the plan's 2.4:1.
     - less filtering of DTC quantization at tt
     - None needed by the bandwidth row, which is met. The datasheet is to state the bandwidth by corner.
     - Model bench ``bandwidth``. The datasheet is on ``signoff/pending``.
   * - W10
     - A transistor run at tt moved from +2.89% to +7.04% of the period on its first code wrap, because the modulator's error feedback started at zero while the preset code assumed the steady sequence.
     - a start artifact twice the quantization
     - The modulator starts from its own steady sequence, at a step chosen so that the cycle with the other modulus and its neighbours lie inside the ten (reset values of the remainder and the dropped bits). The first carry is taken on the edge that enters MANUAL.
     - ``largest_step_pct`` and ``step_beyond_quantization_pct`` printed by the ``loop`` bench, and ``tests/test_logic_start.py``.
   * - W11
     - The StrongARM decides the wrong way on small inputs at every corner tried, and on every input at ff, 1.71 V, 125 C.
     - the gain trim's sign is wrong near zero
     - The circuit is to be mended and given a bench of its own. Not built yet. It belongs with the gain calibration, comparator and quadrature work.
     - ``comparator_wrong_sign`` on ``signoff/pending``.
   * - X1
     - Judged on the change of the ring's frequency, a correct loop shows five wrong-sign cycles after a 5% start, because each kick on C2 drains through R.
     - a correct loop fails the lock rows
     - The correction is judged on each pulse's charge, and the ring's first response on the sign of the step.
     - ``pllmeas.loop_lock`` and ``tests/test_loop_lock.py``.
   * - X2
     - At ss_cold a -350 ppm ring and code moves of 2% push 43 to 71 of 128 model starts past 6%, with the detector linear to 7.3%.
     - a correct loop fails ``lock_corners`` at ss_cold
     - No linear-range bound in the lock rule. The mean of the last three errors must lie closer to the zero than the first.
     - ``loop`` bench at ss_cold.
   * - X3
     - The blocks that must stay transistors in the settling deck carried 2.6 s/ns, so 28 cycles took 24 minutes.
     - ``lock_settling`` over its bound
     - The edge flags take two thresholds from a three-resistor divider, logic buffers that drive only behavioural blocks are left out, and the divider leaves the co-simulation.
     - ``deck_seconds_per_ns`` and ``presets_minutes`` of the ``settle`` bench at every corner.
   * - X4
     - The per-cycle frequency metric read 13.8% for R at 18 kOhm and 9 to 10% for a 25% error in R alone.
     - model agreement passes a wrong loop gain
     - The ten cycles are fitted with the model's equations, proportional gain and R x C2 free. C1 is compared over the settling run.
     - ``model_agreement``, ``tests/test_agreement.py``, and ``model_distance_pct`` of the ``settle`` bench.
   * - X5
     - With the divider out of the co-simulation a few logic events a cycle remain, so a guard that voids a run on any reversal would fail a correct design.
     - ``lock_settling`` could never pass
     - Reversals are printed, and the logic is replayed alone in Icarus on the run's inputs at its accepted time points. The run counts only if the replay gives the same codes, moduli and enables (``benches/replay.py``).
     - ``cosim_reversals`` and ``replay_differences`` of both loop benches, and ``tests/test_replay.py``.
   * - Y1
     - Three ideal 100 kOhm resistors filtered the sampler's ramp gate lines.
     - kit devices only
     - Kit xhigh-poly resistors of 100 kOhm, body on vss.
     - ``tests/test_netlist_kit.py``, which fails on any block element that is not the kit's.
   * - Y2
     - The interfaces and bring-up gave the plan's DTC figures (t0 0.5 ns, 28 ps, K 714) and 60 us to ACQUIRE.
     - a reader's figures are wrong
     - The drawn DTC's extracted figures, the schematic's beside them, and the time from the RTL's timers.
     - Block interfaces, The loop at the typical corner, and Loop logic, Bring-up.
   * - Y3
     - XSPICE lowered trtol to 1 in the loop decks alone, so their ring ran 200 ppm off the presets' at tt, and on a host 2.2 times slower the loop benches broke 30 minutes.
     - lock rows without a figure in CI
     - trtol 7 in the loop decks; presets and fit made once a corner and shared.
     - ``tests/test_store.py``, and the minutes that each loop bench prints.
   * - Y4
     - Eight runs at once on the slower host do the work of 3.7 alone, so the loop phase's ss_cold runs came within a minute of 30 and the CI run of b04948e failed.
     - lock rows can fail in CI
     - The fit's sampler decks at 28 ps and the settling deck at 20 ps; a 45-minute time-out over the 30-minute budget.
     - The minutes that ``.ci/run`` prints for each loop run, and ``loop_bench_minutes``.
