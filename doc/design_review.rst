Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Each finding below keeps its number from that review (R1 to R12). A second reading of the plan later raised five cases against the logic's step table and the helper's count (L1 to L5). The table gives the failing case, its severity, the fix, and the test or run that covers it. Where the covering run is not built yet, the finding stays on ``signoff/pending``.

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
     - ``pump`` bench prints the filter's zero and pole. The model bench (bandwidth and peaking at 450, 575 and 700 MHz) is not built yet.
   * - R2
     - The helper was silent for errors under one VCO period while the sampler pulls the right way only within half a period, so half of random starts settled a period off.
     - lock and cold start
     - One window, a quarter period each side of the sampled edge, gates the pulser and is the helper's silent zone.
     - ``detector`` bench (charge with the window low), ``pump`` bench (charge with the edge inside the window), ``loop`` bench (helper silent in lock). Cold start at every phase needs the model and stays pending.
   * - R3
     - A short DTC pins the gain word at its rail, but sign-LMS dithers off the rail, so a 256-cycle clip never happens and the range flag never rises.
     - out-of-range flag
     - ``gain_range`` is set when one VCO period needs more than 127 codes, or when K stays within one step of a rail for 256 updates.
     - RTL test ``tests/rtl/tb_pll_logic.sv`` (true gain beyond the rail). The logic bench around the model is not built yet.
   * - R4
     - On near-integer channels sign(r - 1/2) holds for thousands of cycles, so comparator offset walks K to a rail.
     - fractional spur, false range flag
     - Sign-LMS on the residue passed through a digital replica of the loop's error transfer. An integer channel holds K.
     - RTL test (integer channel holds K, gain too high and too low). The model spur sweep at F = 1/4096, 1/256, 1/64 and 63/64 is not built yet.
   * - R5
     - 5-bit bands left the target a whole step from a band's centre, ACQUIRE had no exit and warming after lock ran vctrl out of its window.
     - lock at the slow corner, lock on warming
     - 6-bit bands, the neighbour band counted and the nearer kept, ACQUIRE timeout, loss of lock back to BAND, vctrl edge flags.
     - Bands: ``vco`` bench. The ``loop`` bench's own band search keeps the nearer neighbour. The sequencer, edge flags and their logic cases are not built yet.
   * - R6
     - The fractional spur budget ignored closed-loop peaking and reached -34.6 dBc at the fast corner and 450 MHz.
     - fractional spur
     - With the R1 filter and a 0.5% gain error and 0.3% INL bow budget, -42 dBc. The sweep places an offset at each corner's peaking frequency.
     - Model bench, not built yet.
   * - R7
     - The ring's supply gain is 1.2 to 1.8 /V, so 26 dB of rejection left 28 ps peak-to-peak for the ripple case.
     - supply jitter
     - 30 dB or more at 10 MHz at every corner, about 250 pF of MOS decoupling, pass gate held to vdd at high frequency.
     - ``ldo`` bench (rejection at 10 MHz), ``vco`` bench (supply gain). The ripple bench is not built yet.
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
     - Lock also requires each DTC edge inside the divider window (VCO edges between DTC edges equal the modulus issued) and a silent helper, over 32 cycles.
     - ``loop`` bench lock check, and ``tests/test_pllmeas.py`` (a count one off on a single cycle fails).
   * - R11
     - The divider clock and the tap buffer loaded only p0 and n0, which moved the quarter spacing by 5 to 6 ps before mismatch.
     - quadrature
     - The divider clock, the sampler tap and a dummy on every other node each present one kit inv_2.
     - ``spice/pll_core.sp`` and the ``vco`` bench carry every load. The quadrature bench is not built yet.
   * - R12
     - A 0.1-period step put 0.45 V on the held node, beyond the transconductor's linear range.
     - model agreement
     - The start error is 0.05 of a period, inside the sampler's linear range of at least 0.06 of a period.
     - ``detector`` bench (linear range), ``loop`` bench (start error). The model comparison is not built yet.
   * - L1
     - Integer channels (9.0, 14.0) never leave TRACK, because each gear waits for residue wraps that never come. Just below an integer the gear ends after 4096 cycles with few useful updates.
     - cold start on integer channels
     - Time each gear by 64 periods of min(F, 1 - F), at least 4096 cycles, and 4096 cycles alone when F is 0.
     - Sequencer not built yet. Bring-up cases at 9.0, 14.0 and F = 4095/4096 are listed as pending.
   * - L2
     - A relock enters BAND with vctrl still at the edge that caused it, so the search keeps the same band and the loop relocks with no range left.
     - relock
     - Hold the filter preset to vmid through BAND and release it on entry to ACQUIRE.
     - Sequencer not built yet. A relock case from each vctrl edge is listed as pending.
   * - L3
     - The gears move K by about 64, 16 and 4 in 4096 cycles, far less than the 248 steps between typical and fast DTC gain, so LOCKED is set with K 17% low.
     - fractional spur after lock
     - Scale mu so the first gear can cross the DTC spread, leave TRACK only when K has settled, and start the spur run from K's reset value.
     - Gears not built yet (the loop runs one fixed gear). Listed as pending.
   * - L4
     - ACQUIRE needs 64 hits in a row, but with K 30% off each wrap jumps the DTC edge out of the window, so ACQUIRE times out forever at F = 1/64.
     - cold start at the slow corner
     - Run the first LMS gear during ACQUIRE. Cold starts at F = 1/64 and 63/64 at the slow and fast corners.
     - Sequencer not built yet. Listed as pending.
   * - L5
     - Band search uses a frequency count that no port or circuit provides. The reference domain cannot count 21 to 113 MHz divider edges.
     - band search
     - A counter clocked by the divider output, stopped before the reference domain reads it, with that clock constrained in the flow.
     - Band search not built yet (the ``loop`` bench measures the band itself). Listed as pending.
