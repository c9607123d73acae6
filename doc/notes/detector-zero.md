# Detector zero

The loop settles where a cycle delivers no net charge into `vctrl` (the charge zero). The comparator decides on the held difference, so its zero is where the held difference changes sign, and the sign-LMS sees that one. The detector bench prints both zeros, their gap and the charge at zero offset.

| Figure (ps unless stated) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| charge zero, 696.875 MHz | +5.9 | -23.5 | +20.7 |
| charge zero (% of period) | +0.41 | -1.64 | +1.44 |
| comparator zero | -15.3 | -31.0 | -21.4 |
| comparator zero minus charge zero | -21.2 | -7.5 | -42.1 |
| charge at zero offset (fC) | +0.17 | -0.63 | +0.53 |
| charge zero, 450 MHz | +22.9 | +10.6 | +26.1 |
| charge with the window low (fC) | 0.0009 | 0.0005 | 0.0006 |

Bench `detector`, schematic, runs build/detector/fin3-tt, fin3-ss_cold and fin3-ff_hot. Positive is a DTC edge later than the tap crossing.

## What sets it

The comparator zero is the skew between the tap paths and the `smp` paths. Averaging the rising `tap_p` path and the falling `tap_n` path removes the input inverter's threshold, but not the part of its delay that grows with a slow input edge, and the ring's edges are slower than the edge of `smp`. A half-stage gate load on the `smp` paths sets this skew at tt. It moves by 16 ps over the corners, and at 450 MHz, where the ring's edges are slower in proportion, the whole zero moves later by 5 to 34 ps. The first bench fed the taps through kit inverters on 1.5 V with 18 fF, whose rising edge took 289 ps and falling edge 66 ps (20 to 80%) at ss_cold (build/detector/lab/ss1, schematic). A ring-only run at tt near 729 MHz gives 108 ps and 156 ps (build/detector/lab/ring_tt_8, schematic), so the bench now uses trapezoids of those proportions, scaled with the period. The zero it reports is only as good as that stand-in.

The gap between the two zeros is charge from the output stage itself. We ruled out the other candidates at tt:

- comparator kick-back: the held difference stays within 0.5 mV from 0.5 ns after the hold to the pulse (build/detector/lab/v9_tt)
- the transconductor: a DC run with the fold open gives -8 nA at zero held difference (build/detector/lab/gmdc_tt)
- the window: with the window low a cycle delivers under 0.001 fC

With the fold held shut for the whole cycle, so that no signal current flows, the output stage still delivered +0.4 to +0.8 fC a cycle at tt (build/detector/lab/nf_tt), and halving both switch pairs of an earlier version lowered it from 1.45 to 0.68 fC (build/detector/lab/v6a_tt and v6b_tt). It is the channel charge and gate coupling of the switch pairs that do not return to the node they came from. Make-before-break drive made it smaller but did not remove it, and it grows toward ff_hot.

We did not fix it. It is bounded as follows: the charge zero stays within 26 ps of the tap crossing (1.8% of the 696.875 MHz period, 1.2% of the 450 MHz period), and the comparator zero lies 7 to 42 ps before the charge zero. Random mismatch of the ramps and switches was not simulated and is not covered.

## For the model

- A cycle's charge is integrated from 1 ns before the DTC edge to 18 ns after it. The make-before-break overlaps and the dummy follower move up to about 1 fC between the pulse and the rest of the cycle (build/detector/lab/v12_ss), so the fit must use the whole reference period, never the pulse alone.
- The held difference settles within 0.5 ns of the hold and is read 50 ps after the pulse-start signal, about 1.5 ns after `smp` at tt.
- The charge curve does not pass through zero charge at zero held difference, so the model needs `smp_charge_I` and `smp_held_I` as measured, not a transconductance times the held voltage.
