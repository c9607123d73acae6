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

`sign` and `hit` are sampled on the falling reference edge, so they must settle within half a reference period of the rising edge that launched the DTC. `edge_lo` and `edge_hi` pass through two-flop synchronizers. The reset values of the registers are parameters of `pll_logic` (`RESET_CONTROL`, `RESET_CHANNEL`, `RESET_RECIP`, `RESET_GAIN`, `RESET_MANUAL`), and the defaults are those in the register table. Two more parameters set the modulator's reset state, `RESET_REMAINDER` (1 - r of the first code, Q1.16, default 1.0, so r = 0) and `RESET_DROPPED` (the error feedback of the first code, default 0). Silicon keeps the defaults.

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
- GAIN_LOAD copies GAIN_INIT into K, restarts the LMS replica and clears the rail part of GAIN_RANGE. In IDLE, K follows GAIN_INIT without it.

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
- GAIN_RANGE is set when one VCO period needs more than 127 DTC codes, or when K stays within one DTC step of a rail for 256 updates (see Gain LMS).
- VCTRL_LOW and VCTRL_HIGH are the synchronized edge flags.
- LOL is set when lock is lost in LOCKED, VCTRL_EDGE when either edge flag is seen in LOCKED, and TIMEOUT when ACQUIRE times out. These three are sticky.

## Bring-up

The driver brings the PLL up as follows.

1. Release reset. The logic is in IDLE with everything off.
2. Write CHANNEL with INT_N and FRAC, and RECIP with round(2^19 / N.F).
3. Write GAIN_INIT with the expected K, the reference period in DTC steps: about 620 for the drawn DTC at the typical corner (extracted) and about 696 for its schematic, from the `dtc` bench runs that Block interfaces, The loop at the typical corner, names. K follows it while the logic is in IDLE. The reset value, 714, lies within the trim's pull-in of both (Gain LMS).
4. Write CTRL with ENABLE set.
5. Poll STATUS until LOCKED is set. By the sequencer's parameters, the sequence takes a little over 70 us to reach ACQUIRE: 32 us in BIAS (`BIAS_CYCLES`, 1600 reference cycles) and seven band counts, each of 16 settling cycles and a 256-cycle gate (5.44 us) plus the count's drain and hand-back. Each LMS gear then takes 4096 cycles or 64 periods of min(F, 1 - F), whichever is longer.
6. Read BAND and GAIN to log the band and K.

To change channel, the driver writes CHANNEL and RECIP and then CTRL with ENABLE and RELOCK set. A relock for a vctrl edge flag is the same write without a channel change, and it should be placed in a refresh window because the clock is not usable until LOCKED returns. After LOL the logic relocks by itself, and the driver can clear the sticky bits by writing them back as 1.

For bring-up on the bench, CTRL with ENABLE and MANUAL set holds the loop in a fixed state from MANUAL: band, enables, preset and LMS gear, with the channel and K from their registers.

## Sequencer

The sequencer (`rtl/pll_sequencer.sv`) walks the steps below. Every output is registered on the falling edge from the step being entered, so the analog blocks see no decode glitches and a step's outputs are in place from its first cycle.

| Step | Outputs | LMS | Leaves when |
| --- | --- | --- | --- |
| IDLE | bias and regulator off, filter preset, sampler and helper off, modulus held at N | K follows GAIN_INIT | ENABLE set (to MANUAL if MANUAL is set) |
| BIAS | bias and regulator on, filter preset | held | 1600 cycles (32 us) counted |
| BAND | filter preset, sampler and helper off, modulus held at N | held | seven counts done |
| ACQUIRE | filter released, sampler and helper on, fractional modulus | gear 0 | 64 hits in a row (to TRACK), or 8192 cycles (to BAND, TIMEOUT set) |
| TRACK | as ACQUIRE | gears 0, 1, 2 in turn | the last gear ends with K settled |
| LOCKED | as ACQUIRE, LOCKED set | gear 2 | a missed window or a count error over 1 (to BAND, LOL set) |
| MANUAL | from the MANUAL register | MANUAL.GEAR | MANUAL cleared (to BAND) |

RELOCK sends ACQUIRE, TRACK and LOCKED back to BAND, and clearing ENABLE returns every step to IDLE. K is kept through BAND, so a relock starts from the trimmed gain. The filter preset is held through the whole of BAND and released on entry to ACQUIRE, so every relock starts from vctrl at vmid, whatever edge of the tuning range caused it.

### Band search

The band search runs with the filter at vmid and the modulus held at N, so the divider output runs at f_vco / N. Each of the seven counts waits 16 cycles for the band and the divider to settle and then counts divider edges over 256 reference cycles. The count is compared with the count at the target frequency through

error = 256 x count x N - 2^16 x N.F

in units of 2^-16 of the reference frequency, where a positive error means that the ring is too fast. Bands are tried from the top bit down, and a band is kept while the ring is still too fast on it, because a higher band is slower. After six counts the search has the highest band B that is still too fast, and its last probe was either B or B + 1. The seventh count takes the other of the two (B + 1 is held at 63). Of the two, the faster band that is not too fast is kept, and where both are too fast the slower one. vctrl therefore settles at or above vmid, because the ring's fine tuning is flat below about 0.7 V at ss_cold (0.4% from 0.45 to 0.7 V), and a band kept as the nearer one could leave the loop there with a tenth of its gain, or with a band that cannot reach the channel at all. One count resolves about N / 256 of the reference frequency (0.4% of f_vco at N = 13), while adjacent bands are 2% to 4% apart.

With BAND_FIXED set the ring stays on MANUAL.BAND and the counts run for the same time, which keeps the vctrl recentring of a relock.

### Acquisition and lock

`hit` and `sign` are sampled on the falling edge, half a period after the DTC edge that they describe. ACQUIRE needs 64 hits in a row. The first LMS gear runs during ACQUIRE, because a K 30% off moves the DTC edge out of the window at every residue wrap and 64 hits in a row would never come before K has moved.

In LOCKED the counter runs back to back over 256-cycle windows with the fractional modulus, where one division cycle per reference cycle gives a count of 256. A count outside 255 to 257, or a single missed window, ends LOCKED.

### LMS gears

| Gear | mu (DTC steps of K per VCO period of x) | Use |
| --- | --- | --- |
| 0 | 2, inside lobes only | ACQUIRE, first TRACK gear |
| 1 | 2^-3 | second TRACK gear |
| 2 | 2^-6 | last TRACK gear, LOCKED |
| 3 | 0 | K held |

Each TRACK gear lasts at least 4096 cycles and until 64 residue wraps have passed, which is 64 periods of min(F, 1 - F). A wrap is a carry of the accumulator below F = 1/2 and a cycle without a carry above it. On an integer channel there is no wrap and a gear lasts 4096 cycles. The last gear repeats until K has moved by no more than one DTC step over a whole gear, and only then is LOCKED entered.

Gear 0 is sized by the DTC spread. At F = 1/64 a gear is 4096 cycles with only 64 wraps, and x is large only for a few cycles after each wrap, so mu must be near 1 for K to cross from 560 to 860 in one gear. Gear 0 counts only the first lobe after each wrap (see Gain LMS), which holds half of the sum of |x|, so its mu is 2. The RTL testbench shows this crossing in both directions.

## Residue modulator

The accumulator adds the 16-bit fraction F each cycle. At the falling edge after reference edge k it launches the DTC code for edge k + 1 and the modulus of the division cycle that ends at window k + 2. The divider latches the modulus on its own output edge, so the modulus present at window j sets the count from window j to window j + 1 (8 + m VCO cycles). The code is (1 - r) x K x RECIP, where RECIP is round(2^19 / N.F), requantized to 7 bits with the dropped 12 bits fed into the next cycle's sum. In IDLE, BIAS and BAND the carry is dropped from the modulus, so the divider runs at N for the band count.

| Quantity | Format |
| --- | --- |
| F, residue | unsigned Q0.16 |
| RECIP | round(2^19 / N.F), 16 bits |
| K | unsigned Q11.16, rails 256 and 2048 |
| code | 7 bits, saturating at 127 |

While ENABLE is low the residue is held at its reset state (r = 0 by default), so each start begins from the same state, and on an integer channel r stays 0 and the replica's x stays exactly 0. The edge that leaves IDLE for MANUAL launches a modulus that takes carries, so a start away from r = 0 keeps its first carry. The product (1 - r) x RECIP is registered a cycle ahead of the multiply by K. Its multiplier takes 1 - r from a register kept one accumulator step ahead of the remainder, so no subtraction comes before it. That register resets to the step after the reset value of F, which is why the reset value of CHANNEL is a parameter of the modulator as well.

## Gain LMS

K is the reference period in DTC steps, about 690 at the typical corner, so it does not depend on the channel. The update is K += mu x sign(e) x x, where e is the comparator's sign (1 for a late DTC edge) and x is the centred residue passed through a replica of the loop's phase-error transfer (two accumulators with the nominal loop constants). A K that is too large makes the edge late where x is negative, so the update steps it down. On an integer channel x is zero and K holds. The replica runs on every cycle.

K moves only on samples taken with the sampler on. Which of them count depends on the gear:

- A lobe starts at a residue wrap and lasts while x keeps the sign it took at the wrap. Inside a lobe every sample counts once a hit has been seen since the sampler came on.
- Gear 0 counts nothing outside lobes.
- Gears 1 and 2 also count hits outside lobes, but after a miss none until the next wrap.
- A miss counts with the sign of the first miss of its run, carried through the run.

A wrap steps the DTC edge by the gain error times a period before the loop has answered, so in the first lobe the error and x have the same shape whatever the loop does. With K far off the edge leaves the window, where the sampler gives no charge, and the loop brings it back through the flat end of the sampler curve and the helper, far slower than the replica. By then x is in its second lobe, of opposite sign, while the error still has the sign of the step, so samples taken there push K the wrong way. Outside the window the comparator reads the side of the error right for the first edge of a run of misses. Later edges of the run read late, because a window has closed with no DTC edge inside it, which is wrong for an early edge. The edge stays on its side until it comes back through the window, so the first sign is carried. Once K is close, the edge stays in the window and the loop is linear, and every hit counts again.

At small F only the first cycles after a wrap carry the gain error. The rest of each sample is the rounding error of the code, up to one code, and the gap between the comparator's zero and the charge zero, which lies 7 to 42 ps on the late side over the corners. The comparator therefore reads late in nearly every sample, and the trim pulls K toward the true value only from the side where the first lobe reads early. That side is below the true K for F near 0 and above it for F near 1. Gear 0 counts only the first lobe, so the late readings step K past the true value to that side, and gears 1 and 2 bring it back. This relies on the comparator reading late at the charge zero (see the note Logic: gain trim at small and near-integer fractions).

Sign-LMS needs the loop to be at least partly in lock. With a DTC whose step is a third of the expected one, K started at 690 never converges (the errors span more than a VCO period), while K started within about 30% of the DTC's own value does. The pull-in range of the calibration is therefore set by the driver's GAIN_INIT, not by the rails.

GAIN_RANGE is set when one VCO period needs more than 127 codes (K above 127 x N.F), or when K stays within one DTC step of a rail for 256 updates. The first part follows K in the same cycle as the code that it describes, and the second holds until GAIN_LOAD or IDLE.

## Co-simulation wrapper

`benches/cosim/loop_logic.v` is the logic as the transistor decks see it through ngspice's `d_cosim` on Icarus. It has scalar ports, inputs in the order `ref_clk sign div_clk hit edge_lo edge_hi`, and the outputs `b0..b5 m0 m1 m2 c0..c6 sampler_en helper_en preset bias_en ldo_en`.

| Parameter | Meaning | Default |
| --- | --- | --- |
| INT_N, FRAC | channel, FRAC in Q0.16 | 13, 61440 |
| RECIP | round(2^19 / N.F) | 37617 |
| GAIN_INIT | K in Q11.16 | 46792704 (714) |
| BAND | ring band | 32 |
| MOD_AHEAD | modulus look-ahead in accumulator steps | 1 |
| LOOP_ON | 1 turns the sampler and helper on and releases the preset | 1 |

The wrapper makes no bus access. It sets the reset values of the register block instead: CTRL with ENABLE and MANUAL, CHANNEL, RECIP and GAIN_INIT from the parameters, and MANUAL with the band, the sampler and helper enables and the preset from LOOP_ON, and gear 2. `REMAINDER` and `DROPPED` set the modulator's reset state, which the transistor run takes from the RTL's own steady sequence so that its first code carries the error feedback that the sequence gives it. The supplies are therefore on from reset, and the first falling reference edge launches the first code and modulus. Reset is asserted in the `#0` slot and released at least 1 ps later once the reference is high, so that the registers are cleared and not clocked (see the note on the wrapper's reset).

## Divider count and its clock crossing

The counter in `rtl/band_counter.sv` is the only logic on `div_clk`, and it is never gated as a clock. It is stopped by its enable before the reference domain reads it.

1. The reference domain raises `gate` for 256 cycles.
2. Two flops on `div_clk` (`gate_sync`) bring the gate across. The counter loads 1 on the first divider edge that sees it and counts every divider edge while it stays. `counting` is the gate one divider edge later and is also the acknowledge.
3. After `gate` falls, the counter stops two divider edges later and `counting` falls one edge after that.
4. Two flops on the falling reference edge (`acknowledge_sync`) bring `counting` back. Once it is seen low, the reference domain captures the 11-bit count, which has then been still for at least two reference cycles.

A divider that never acknowledges reads as a count of 0 (the search then moves to faster bands), and a divider that stops with the gate high ends the wait after 63 cycles. Reset is asynchronous in both domains. Its release needs no synchronizer on `div_clk`, because every flop there holds 0 or its own value until the gate rises at least one reference cycle later.

The flow must constrain the crossing as follows.

| Item | Constraint |
| --- | --- |
| `div_clk` | own clock, period 8.0 ns (the fastest band at ff_hot, 1085 MHz, divided by 9) |
| `ref_clk` to `div_clk`, and back | asynchronous groups |
| `gate` to `gate_sync[0]`, `counting` to `acknowledge_sync[0]` | two-flop synchronizers, no timing path |
| `divider_count` to `count` | `set_max_delay -datapath_only` of one reference period (20 ns), because the bus is stable by protocol |

## Assertions

`rtl/pll_logic.sv` carries immediate assertions inside `ifndef SYNTHESIS`, checked on every falling edge out of reset. yosys `read_slang` defines `SYNTHESIS`, so they are left out of synthesis, and Icarus and Verilator compile them. Each failure is counted in `assertion_failures`, which the testbenches read.

| Assertion | Guards |
| --- | --- |
| modulus 1 to 7 while ENABLE is set | divider range 9 to 15 |
| a clipped DTC code only with GAIN_RANGE set | code range |
| no unknown bit on band, modulus, code, enables, preset or LOCKED | reset |
| LOCKED only in the LOCKED step, entered only from TRACK | lock |
| LOL never together with LOCKED | lock |
| the band moves only in BAND, on the step out of BAND, or in MANUAL | band |
| sampler on with the filter preset only in MANUAL | sequencer outputs |

## Verification

`make rtl-test` runs two self-checking Icarus testbenches. `tests/rtl/tb_pll_logic.sv` checks the modulator and the LMS against a bit-exact reference and a behavioural DTC and loop (code and modulus timing, error feedback, K moving toward the true gain from either side, gear 0 crossing the spread at F = 1/64, gear 0 on 12 + 511/512 with K 27% high and a loop that gets no charge outside the window, GAIN_RANGE at both rails), and the wrapper's launch timing from either reference level. `tests/rtl/tb_pll_sequencer.sv` runs the register block and the sequencer around a behavioural ring, divider and detector (reset values, bus errors, bring-up, band choice, relock, loss of lock by window and by count, ACQUIRE time-out, MANUAL, BAND_FIXED, integer and near-integer gears, K 30% off at F = 1/64).

The model bench closes the RTL around the block models at every corner. Its cold starts include 12 + 4095/4096 and its spur channels run down to F = 1/4096, which is where the gain trim is weakest.

The RTL is kept clean under `verilator --lint-only -Wall`. The waivers are the unused low bits of K in the code product (K enters as Q11.6), and the unused address and data bits of the bus. `yosys -p "read_slang rtl/*.sv; synth -top pll_logic"` synthesizes it with no warning.

### Logic bench

The sign-off bench `logic` runs `tests/logic/logic_bench.py`, which prints three figures:

- `unknown_outputs` from `tests/logic/tb_reset.sv` in Icarus. The test drives the logic and the co-simulation wrapper through reset, every register, a start, MANUAL and a second reset placed off both clocks, and counts each output that is ever x or z once reset has been asserted.
- `cases` and `failures` from `tests/logic/tb_logic.sv`, which closes the logic around the real-number block models (`model/*.sv`) in Verilator, with assertions on. It reads the parameter set `tests/cases/model_nominal.txt`, and drives the logic only through APB as the driver would. Icarus runs the same bench about 25 times slower (18 minutes).

Each case starts from reset and goes through the whole bring-up. A case fails if any of its checks fails or any assertion fires, and a failed case is named in the log.

| Case | Run | Checks |
| --- | --- | --- |
| `non_converging_dtc` | DTC step at 0.3 of the nominal (K would be 2300), K started at 1900, 13.9375 | GAIN_RANGE set, K runs up to the upper rail and stays |
| `fractional_13_9375` | K 3% high | LOCKED, kept band, count 256 in lock, K within 1% |
| `integer_9_0`, `integer_14_0` | K 2% high | LOCKED after exactly three 4096-cycle gears, kept band, K unchanged |
| `relock_low_edge`, `relock_high_edge` | ring drifts while locked until the edge flag, then RELOCK | flag seen with no LOL, vctrl at vmid on entry to ACQUIRE, band moved, LOCKED again inside the flags |
| `acquire_k_30_high`, `acquire_k_30_low` | K 30% off at 13 + 1/64 | LOCKED, K within 1% |
| `loss_of_lock` | ring steps 6% slower while locked | LOL, back to BAND, relocks by itself, LOL sticky until cleared |
| `acquire_timeout` | sampler window capture held low | TIMEOUT after 8192 cycles, never TRACK, LOCKED once released |

The drift of the relock cases is 12 and 25 ppm a microsecond, far faster than warming. The low edge is reached at a ring trim of 1.011 and the high edge at 0.895, because the ring's tuning curve is flat below about 0.7 V.

The patch `tests/faults/lms_inverted.patch` inverts the LMS update. In `non_converging_dtc` K then runs down instead of up, which the case catches by the direction of K.
