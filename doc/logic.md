# Loop logic

The logic runs on the 50 MHz reference, and every register changes on its falling edge. The present core (`rtl/pll_logic.sv`) holds the residue modulator and the gain LMS, and takes its band and enables from inputs. The start-up sequencer, band search, lock detection and the register block are later work, and the rules that they must follow are given below.

## Residue modulator

The accumulator adds the 16-bit fraction F each cycle. At the falling edge after reference edge k it launches the DTC code for edge k + 1 and the modulus of the division cycle that ends at window k + 2. The divider latches the modulus on its own output edge, so the modulus present at window j sets the count from window j to window j + 1 (8 + m VCO cycles). The code is (1 - r) x K x RECIP, where RECIP is round(2^19 / N.F), requantized to 7 bits with the dropped 12 bits fed into the next cycle's sum.

| Quantity | Format |
| --- | --- |
| F, residue | unsigned Q0.16 |
| RECIP | round(2^19 / N.F), 16 bits |
| K | unsigned Q11.16, rails 256 and 2048 |
| code | 7 bits, saturating at 127 |

## Gain LMS

K is the reference period in DTC steps, about 690 at the typical corner, so it does not depend on the channel. The update is K += mu x sign(e) x x, where e is the comparator's sign (1 for a late DTC edge) and x is the centred residue passed through a replica of the loop's phase-error transfer (two accumulators with the nominal loop constants). A K that is too large makes the edge late where x is negative, so the update steps it down. On an integer channel x is zero and K holds. The loop runs one gear, mu = 2^-6. `gain_range` is set when one VCO period needs more than 127 codes, or when K stays within one step of a rail for 256 updates.

## Sequencer rules

These rules come from a reading of the plan's step table and must hold when the sequencer is built. Each has a pending row until its case runs.

- Each LMS gear lasts 64 periods of min(F, 1 - F) and at least 4096 cycles, and 4096 cycles alone on an integer channel. Bring-up must reach LOCKED at 9.0, 14.0 and F = 4095/4096.
- The filter preset to vmid is held through BAND and released on entry to ACQUIRE, so a relock recentres vctrl. A relock is run from each vctrl edge.
- The first gear's step must let K cross the whole DTC spread (about 560 to 860 between the slow and fast corners), and TRACK ends only when K has settled. The spur run starts from K's reset value.
- The first LMS gear also runs during ACQUIRE, because with K 30% off each residue wrap moves the DTC edge out of the window and 64 hits in a row never come. Cold starts run at F = 1/64 and 63/64 at ss_cold and ff_hot.
- Band search counts divider edges with a counter clocked by the divider output. The counter is stopped before the reference domain reads it, and its clock is constrained in the flow.
