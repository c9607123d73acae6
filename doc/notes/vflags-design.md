# vctrl edge flags

The flags tell the logic that temperature has walked vctrl to the end of its band, so the PHY can schedule a relock in a refresh window. They sit beside the loop filter and compare vctrl with 0.45 V (`edge_lo`) and 1.15 V (`edge_hi`).

## Reference

The thresholds come from a ladder of 30 equal `res_xhigh_po_0p35` units on vreg, tapped at 9 units (0.45 V) and 23 units (1.15 V). We chose vreg over the other candidates for these reasons:

- vreg is twice the bias block's reference and does not follow vdd, so the thresholds move only with that reference.
- 1.15 V is above vref (0.75 V), so a passive ladder on vref cannot reach it.
- vdd moves by 5% over the corners.

The ladder takes about 0.75 uA from vreg. A 0.2 pF MIM capacitor on each tap filters the ring's ripple on vreg.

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

vflags bench, schematic, folders `build/window/vf2_tt`, `vf2_ss_cold` and `vf2_ff_hot`:

| Corner | low_trip_v | high_trip_v | lag (mV) | decision_delay_ns | vctrl_ripple_uv | current_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.4501 | 1.1513 | 10.7 / 8.6 | 0.31 | 3.3 | 3.71 |
| ss_cold | 0.4503 | 1.1529 | 11.9 / 7.5 | 0.51 | 1.6 | 3.17 |
| ff_hot | 0.4485 | 1.1459 | 9.2 / 9.0 | 0.27 | 4.7 | 4.40 |

The lag column gives the low flag, then the high flag. Mismatch was not simulated. The input pairs are 4 um2 (high) and 5.6 um2 (low), so we expect an offset sigma of a few mV, small against the 0.7 V band.
