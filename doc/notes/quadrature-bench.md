# Quadrature bench

The quadrature bench (`benches/quadrature.sp`, row `quadrature`) runs the bias, the regulator and the ring with every load that the loop top puts on the ring nodes. Each node carries one kit inv_2, which drives a second one, and an output buffer with 100 fF on its output. The band bits come through kit buffers and vctrl is held at 0.91 V through 1 kOhm. The spacing is read on the buffer outputs, so ring and buffer mismatch both count, and no trim is applied.

## Phase order

Stage 0 does not cross its inputs and stages 1 to 3 do, so rising edges run p0, p1, p2, p3, n0, n1, n2, n3, an eighth of a period apart.

| Ring node | Buffer output | Phase (degrees) |
| --- | --- | --- |
| p0 | out0 | 0 |
| p1 | out1 | 45 |
| p2 | out2 | 90 |
| p3 | out3 | 135 |
| n0 | out4 | 180 |
| n1 | out5 | 225 |
| n2 | out6 | 270 |
| n3 | out7 | 315 |

## Measurement

We take the rising crossings of the outputs at half of vdd. Each spacing runs from an edge of one output to the next edge of the output two places on (out0 to out2, out1 to out3, and so on around to out7 to out1), so every pair of phases 90 degrees apart is read. The spacing is averaged over four cycles, from the fifth to the ninth rising edge of out0, and scaled by 1428.6 ps over the period measured on out0 over the same cycles. The bench prints the eight values of a sample under `spacing_ps`, and each is held to 345.1 to 369.1 ps.

The operating point is solved with the ring held just before n0 rises, every band plate at the level the running ring leaves an open plate, and a start load on vreg that is switched off within 20 ps. In a 90 ns run at tt without mismatch, made with the first buffer, the spacing settled within 0.1 ps by the second cycle (`build/quad/probe`, long.sp).

The regulator's output moves from sample to sample, so the bench searches for the band as the loop would. It starts at band 8, which gives 699.3 MHz at tt, and moves along the measured period for at most five short runs at a 28 ps step. The search aims at a period 0.25% long, because the 28 ps step reads the period that much long, and without it a sample between two bands could settle on the one that the measured run puts just beyond 2%. Each short run also trims the start load to the current that the running ring draws in that sample. With the start load sized for tt alone, sample 25 started 0.72 mA out at band 8. At its own band its vreg drifted by 3% and its period by 8% over the first 40 cycles, and the spacing moved by up to 1.6 ps between cycles 5 to 9 and cycles 30 to 38. Trimmed, the same sample reads the same spacing within 0.03 ps from cycle 5 to cycle 30 (`build/quad/probe`, settle25 and new25). The spacing is then read in one run at a 10 ps step. At 28 ps the spacing read up to 0.4 ps away from a 7 ps run, and at 10 ps within 0.03 ps. A sample whose ring does not come within 2% of 700 MHz prints no spacing, so it fails the row.

## Results

All figures are from the schematic at tt. The mismatch run is `signoff sim signoff/skystrobe.toml quadrature --corner tt -j 2`, with signoff's own seeds 1 to 30.

| Run | Folder | Samples measured | Spacing (ps) | Sigma per pair (ps) |
| --- | --- | --- | --- | --- |
| no mismatch | `build/quad/nom5` | 1 of 1 | 357.13 to 357.16 | |
| 30 samples, earlier bias reference | `build/quad/final3` | 21 of 30 | 351.04 to 362.12 | 1.45 to 2.43 |
| 30 samples | `build/bias/quad4` | 30 of 30 | 349.57 to 362.49 | 1.94 to 2.99 |

Over the 240 spacings of the 30 samples the mean is 357.15 ps and the sigma 2.31 ps, and none lies outside the window. With the earlier bias reference the 168 spacings of 21 samples gave a mean of 357.10 ps and a sigma of 2.16 ps. The run without mismatch spreads by 0.03 ps, so the spread comes from the mismatch that signoff applies to each device. The buffer sizes behind these figures follow the note on output buffer delay matching.

With the earlier bias reference nine samples gave no spacing, because the regulator did not sit where the ring can reach 700 MHz. The note on the bias reference under mismatch gives the cause and the fix.

| Samples | vref at the operating point (V) | What the bench saw |
| --- | --- | --- |
| 2, 8, 9, 17, 21, 29 | 0.321 to 0.385 | no steady oscillation at band 8 |
| 14, 16, 23 | 0.584 to 0.662 | 590, 685 and 475 MHz at band 0 |

Without mismatch vref is 0.751 V. Over the 30 samples it ranged from 0.321 to 0.923 V, and vreg followed at twice vref until the pass device ran out of headroom near 1.76 V. A probe with an offset source in series with the gate of xb1, the bandgap amplifier's input on tapa, moved vref by 17 mV per mV of offset (nominal models, `build/quad/probe/vos.sp`). An input offset of a few millivolts therefore accounts for most of the spread. The six lowest samples appear to sit in a second state of the bandgap, because a probe of the bias and regulator alone found nodea near 0.52 V in its two low samples against 0.70 V in the others (`build/quad/probe/bg.sp`). The lowest state may come from the operating point rather than from power-up. For the two low samples of that probe, a 2 us supply ramp reached 0.55 and 0.67 V after 20 us, still rising slowly, where the operating point gave 0.31 and 0.32 V (`build/quad/probe/ramp7.sp` and `ramp10.sp`). Nodesets at the nominal bias levels did not move the operating point off the low state. Even the ramped values leave vreg at 1.09 and 1.34 V, and in sample 16 a vreg of 1.34 V gave at most 685 MHz at band 0.


## Run time

A sample took 0.18 to 0.86 minutes on one core, 0.54 on average, with two samples running at a time on a machine that carried three to four other simulations. The 30 samples took 8.3 minutes and 16.2 processor minutes (`build/quad/final3`). A sample needs one to five short runs for the band and its start load, and one measured run. The run without mismatch takes one of each, 0.31 minutes (`build/quad/nom5`). With the present bias reference every sample settles within 0.20 to 0.39 minutes, and the 30 samples took 2.7 minutes on three cores and 7.3 processor minutes, on a machine loaded with about eight simulations (`build/bias/quad4`).

## Not run

- Only tt, because the row holds at the typical corner alone.
- No extracted layout exists for the ring or the buffers.
- Falling edges are not measured.
