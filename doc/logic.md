# Loop logic

The logic (`rtl/pll_logic.sv`) runs on the 50 MHz reference. The APB3 register block samples on the rising reference edge, as the bus expects, and every other register of the reference domain changes on the falling edge. The only other clock is the divider output, which clocks the small counter used for band search and for the lock check. The logic holds the start-up sequencer, band search, the residue modulator that drives the divider modulus and the DTC code, the gear-shifted sign-LMS on the gain word K, and lock and loss-of-lock detection.

## Ports

| Port | Direction | Width | Meaning |
| --- | --- | --- | --- |
| `ref_clk` | in | 1 | 50 MHz reference, also the APB clock (PCLK) |
| `rst_n` | in | 1 | asynchronous reset, low active (PRESETn) |
| `psel`, `penable`, `pwrite` | in | 1 | APB3 control |
| `paddr` | in | 8 | byte address, bits 1:0 ignored |
| `pwdata` | in | 32 | write data |
| `prdata` | out | 32 | read data, 0 for an unmapped address |
| `pready` | out | 1 | always 1, no wait states |
| `pslverr` | out | 1 | 1 during the access phase of an unmapped address |
| `sign` | in | 1 | comparator, 1 when the DTC edge was late |
| `hit` | in | 1 | sampler window capture, 1 when the DTC edge fell inside the window |
| `div_clk` | in | 1 | divider output |
| `edge_lo`, `edge_hi` | in | 1 | vctrl below 0.45 V or above 1.15 V |
| `band` | out | 6 | ring band, a higher band is slower |
| `modulus` | out | 3 | divider modulus, divide by 8 + `modulus` |
| `code` | out | 7 | DTC code |
| `sampler_en`, `helper_en` | out | 1 | sampler and helper enables |
| `filter_preset` | out | 1 | ties vctrl to vmid |
| `bias_en`, `ldo_en` | out | 1 | bias and regulator enables |
| `locked` | out | 1 | the LOCKED status bit |

`sign` and `hit` are sampled on the falling reference edge, so they must settle within half a reference period of the rising edge that launched the DTC. `edge_lo` and `edge_hi` pass through two-flop synchronizers. The reset values of the registers are parameters of `pll_logic` (`RESET_CONTROL`, `RESET_CHANNEL`, `RESET_RECIP`, `RESET_GAIN`, `RESET_MANUAL`), and the defaults are those in the register table.

## Registers

Registers are 32 bits wide at word offsets. Unused bits read 0 and writes to them are ignored, and writes to read-only registers are ignored.

| Offset | Name | Fields | Access | Reset |
| --- | --- | --- | --- | --- |
| 0x00 | CTRL | [0] ENABLE, [1] MANUAL, [2] BAND_FIXED, [3] GAIN_HOLD, [8] RELOCK, [9] GAIN_LOAD | RW, bits 8 and 9 write 1 to act and read 0 | 0x0000_0000 |
| 0x04 | CHANNEL | [15:0] FRAC (Q0.16), [19:16] INT_N | RW | 0x000D_F000 (13.9375) |
| 0x08 | RECIP | [15:0] RECIP, round(2^19 / N.F) | RW | 0x0000_92F1 (37617) |
| 0x0C | GAIN_INIT | [26:0] K (Q11.16) | RW | 0x02CA_0000 (714) |
| 0x10 | MANUAL | [5:0] BAND, [8] SAMPLER, [9] HELPER, [10] PRESET, [13:12] GEAR | RW | 0x0000_2420 |
| 0x14 | STATUS | [2:0] STATE, [4] LOCKED, [5] GAIN_RANGE, [6] VCTRL_LOW, [7] VCTRL_HIGH, [9:8] GEAR, [16] LOL, [17] VCTRL_EDGE, [18] TIMEOUT | RO, bits 16 to 18 write 1 to clear | 0x0000_0300 |
| 0x18 | BAND | [5:0] BAND (applied to the ring) | RO | 0x0000_0020 |
| 0x1C | GAIN | [26:0] K (Q11.16) | RO | 0x02CA_0000 |
| 0x20 | COUNT | [10:0] last divider count over 256 reference cycles | RO | 0 |

### CTRL

- ENABLE turns the bias and the regulator on (`bias_en` and `ldo_en` are this bit) and starts the sequencer at BIAS. Clearing it returns the logic to IDLE with the filter preset and the sampler and helper off.
- MANUAL replaces the sequencer by the MANUAL register. In the MANUAL state the ring runs on MANUAL.BAND, the enables and the preset follow their MANUAL bits, the modulator runs the channel, and the LMS runs in gear MANUAL.GEAR while the sampler is on. Clearing MANUAL with ENABLE set continues at BAND.
- BAND_FIXED keeps the ring on MANUAL.BAND through the BAND step. The search still runs for its full time, so vctrl is recentred as usual.
- GAIN_HOLD stops the LMS in every sequencer step. The gears are still timed.
- RELOCK restarts the sequencer at BAND from ACQUIRE, TRACK or LOCKED. K is kept.
- GAIN_LOAD copies GAIN_INIT into K and clears GAIN_RANGE. In IDLE, K follows GAIN_INIT without it.

### CHANNEL and RECIP

N.F runs from 9.0 to 14.0. CHANNEL and RECIP reach the modulator and the band search only in IDLE, BIAS, BAND and MANUAL, so a new channel takes effect at the next RELOCK. The driver must write RECIP for every channel, because the logic has no divider of its own.

### MANUAL

GEAR 0 to 2 selects an LMS gear from coarse to fine, and 3 holds K. In the sequencer steps the field is not used, and STATUS.GEAR shows the gear in use.

### STATUS

| STATE | Step |
| --- | --- |
| 0 | IDLE |
| 1 | BIAS |
| 2 | BAND |
| 3 | ACQUIRE |
| 4 | TRACK |
| 5 | LOCKED |
| 6 | MANUAL |

- LOCKED is 1 in the LOCKED step only.
- GAIN_RANGE is set when one VCO period needs more than 127 DTC codes, or when K stays within one DTC step of a rail for 256 updates. It is cleared by GAIN_LOAD or by leaving IDLE.
- VCTRL_LOW and VCTRL_HIGH are the synchronized edge flags.
- LOL is set when lock is lost in LOCKED, VCTRL_EDGE when either edge flag is seen in LOCKED, and TIMEOUT when ACQUIRE times out. These three are sticky.

## Bring-up

The driver brings the PLL up as follows.

1. Release reset. The logic is in IDLE with everything off.
2. Write CHANNEL with INT_N and FRAC, and RECIP with round(2^19 / N.F).
3. Write GAIN_INIT with the expected K (714 at the typical corner). K follows it while the logic is in IDLE.
4. Write CTRL with ENABLE set.
5. Poll STATUS until LOCKED is set. The sequence takes about 50 us to ACQUIRE, and each LMS gear then takes 4096 cycles or 64 periods of min(F, 1 - F), whichever is longer.
6. Read BAND and GAIN to log the band and K.

To change channel, the driver writes CHANNEL and RECIP and then CTRL with ENABLE and RELOCK set. A relock for a vctrl edge flag is the same write without a channel change, and it should be placed in a refresh window because the clock is not usable until LOCKED returns. After LOL the logic relocks by itself, and the driver can clear the sticky bits by writing them back as 1.

For bring-up on the bench, CTRL with ENABLE and MANUAL set holds the loop in a fixed state from MANUAL: band, enables, preset and LMS gear, with the channel and K from their registers.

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
