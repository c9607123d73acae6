# vctrl edge flags

The flags tell the logic that temperature has walked vctrl to the end of its band, so the PHY can schedule a relock in a refresh window. They sit beside the loop filter and compare vctrl with 0.45 V (`edge_lo`) and 1.15 V (`edge_hi`).

## Reference

The thresholds come from one divider of three `res_xhigh_po_0p69` resistors on vreg. We chose vreg over the other candidates for these reasons:

- vreg is twice the bias block's reference and does not follow vdd, so the thresholds move only with that reference.
- 1.15 V is above vref (0.75 V), so a passive divider on vref cannot reach it.
- vdd moves by 5% over the corners.

| Resistor | From | To | Length (um) | Share of vreg |
| --- | --- | --- | --- | --- |
| xrd0 | vss | th_lo | 190.4 | 0.3027 |
| xrd1 | th_lo | th_hi | 296.3 | 0.4708 |
| xrd2 | th_hi | vreg | 142.6 | 0.2265 |

The divider is 2 MOhm and takes about 0.75 uA from vreg. vreg at ff_hot sits 1.7 to 1.8% below its tt value, while ss_cold stays close to tt. The taps are therefore not set to 0.45 V and 1.15 V at tt. Each one is placed so that its trip lies as far inside the lower bound at ff_hot as inside the upper bound at tt. The high trip then keeps about 9 mV to both bounds and the low trip about 16 mV.

The ratio of the taps is set by the resistor lengths alone. Every segment is at least 140 um long, so the heads and the length offset of the kit model, which do not scale with length, are under 0.1% of each segment and nearly cancel at this width. The body resistance also depends on the voltage across a segment and on its voltage to the substrate, which differ between the three segments. This moves the taps by less than 0.5 mV, and the lengths allow for it. Body mismatch falls with the square root of the area, so the resistors are 0.69 um wide. For the same resistance they have 4.6 times the area of a 0.35 um divider, which halves the sigma of the tap voltages (see Mismatch below).

A 0.2 pF MIM capacitor on each tap filters the ring's ripple on vreg. The taps see 0.42 MOhm (low) and 0.35 MOhm (high), so the filter corners are near 2 MHz.

## Comparators

Each flag is a preamplifier followed by a kit `dfxtp_1`, which takes the decision on the rising reference edge and holds it until the next one. That edge comes about 14 ns after the sampler's last pulse and 3 ns before the next DTC edge, so vctrl is at its quietest. The flags then stand still around the falling edge on which the logic reads them. The clock is the reference pin through a kit buffer.

A StrongARM on vctrl was not used, because its input pair switches on and off every cycle. Its gate charge would reach vctrl at 50 MHz, and the 1 pF of C2 turns each femtocoulomb into 1 mV of ripple at the reference rate. The preamplifier input gates sit at a steady bias, and the bench shows a few uV of ripple on the filter.

- `edge_hi` uses an nfet pair, because at 1.15 V a pfet pair and its tail need more than 1.71 V.
- `edge_lo` uses a pfet pair in its own well, because 0.45 V is below the range of an nfet pair. The pair is wide and short (16/0.35 um) to keep its source 0.95 V above the gate at ss_cold, which leaves the tail 0.3 V.
- Each preamplifier is a five-transistor stage into a common-source stage with a current-source load. The second stage is twice the mirror's W/L against the whole tail current, so the stage trips with the pair balanced.
- One resistor on vreg sets about 0.3 uA in each branch. The whole block draws about 3.5 uA, clocking included.

## Response

At about 0.3 uA a branch the preamplifiers trail vctrl by roughly 200 ns. The bench ramps vctrl at 50 mV/us, so each flag changes about 10 mV past its threshold. The bench therefore reports the mean of the rising and falling trips as the threshold and half their difference as the lag. Temperature moves vctrl far more slowly, so the lag does not matter in use.

## Results

vflags bench, schematic, folders `build/vf_tt`, `build/vf_ss_cold` and `build/vf_ff_hot`:

| Corner | low_trip_v | high_trip_v | lag (mV) | decision_delay_ns | vctrl_ripple_uv | current_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.4540 | 1.1609 | 10.4 / 8.0 | 0.33 | 3.2 | 3.71 |
| ss_cold | 0.4521 | 1.1584 | 12.0 / 7.5 | 0.51 | 1.6 | 3.15 |
| ff_hot | 0.4461 | 1.1387 | 9.7 / 9.0 | 0.27 | 4.6 | 4.34 |

The lag column gives the low flag, then the high flag. Every row is met at the three corners. The closest figures to a bound are the high trip at tt (9.1 mV under 1.17 V) and at ff_hot (8.7 mV over 1.13 V), and the low trip at ff_hot (16.1 mV over 0.43 V).

The model fit reads the thresholds from DC sweeps at the nodes that the flag flops sample. One run of the model bench at tt (`build/model_tt`, schematic) found `flag_low_v` = 0.4549 V and `flag_high_v` = 1.1590 V at vreg = 1.4997 V, and its six rows were met. The model bench was not run at ss_cold or ff_hot.

## Mismatch

We placed 300 copies of a divider on an ideal 1.5 V with the kit's mismatch switched on (`MC_MM_SWITCH` = 1), at tt, and read the spread of the taps from one operating point. Only the divider was simulated, not the comparators.

| Divider | Run | Low tap sigma (mV) | High tap sigma (mV) |
| --- | --- | --- | --- |
| ladder of 31 `res_xhigh_po_0p35` units | `build/mc/ladder` | 3.2 | 3.1 |
| three `res_xhigh_po_0p35` of the ladder's lengths | `build/mc/three35` | 3.2 | 2.9 |
| three `res_xhigh_po_0p69` (this design) | `build/mc/three69` | 1.5 | 1.4 |

Joining the units into three resistors of the same area leaves the matching unchanged, and the wider resistors halve it. The input pairs (4 um2 high, 5.6 um2 low) should add an offset sigma of a few mV, which was not simulated.

## Simulation cost

The earlier ladder of 31 `res_xhigh_po_0p35` units made this block expensive to simulate. Each kit poly resistor carries a behavioural body resistance that depends on its terminal and substrate voltages, and it is evaluated at every Newton iteration whether the block switches or not. With the whole block left out, the fit deck ran 15% faster (the note on the loop's settling and transistor runs), and the plan's Verification section puts the ladder at 0.6 processor-seconds a simulated nanosecond of the settling deck. The divider of three resistors replaces it.

To compare the two circuits we ran each on its own in a small deck at tt: the block clocked at 50 MHz, vreg at 1.5 V with 10 mV of 697 MHz and 5 mV of 50 MHz ripple (peak), vctrl held at 0.8 V through 10 kOhm and 1 pF, and 200 ns of transient at a 14 ps maximum step, with `rusage all`. Both circuits took 14408 time points and 35820 iterations with no rejected points. The machine was shared, so the times of five runs of each spread by up to half, and the table gives their medians.

| Circuit | Run | Transient (s) | Device evaluation (s) | s a simulated ns |
| --- | --- | --- | --- | --- |
| ladder of 31 resistors | `build/cost/old`, `old_1` to `old_4` | 15.2 | 10.6 | 0.076 |
| divider of three resistors | `build/cost/new`, `new_1` to `new_4` | 5.3 | 3.8 | 0.027 |

The new block costs about 35% of the old one in this deck. Both figures are far below the plan's 0.6 s/ns, and the iterations a point (2.5 here, 3.7 in the settling deck) explain only a part of the gap. We did not run the settling deck, so the saving there is an estimate. If the old block costs 0.6 s/ns there, the new one should cost about 0.2 s/ns.

The same deck shows that the taps filter the ripple as before. Over its last 100 ns the low tap moved by 65 uV peak to peak (70 uV with the ladder) and the high tap by 375 uV (393 uV).
