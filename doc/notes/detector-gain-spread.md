# Detector gain spread over the corners

The detector's gain is the product of the held slope, the transconductance and the pulse width. In the reworked sampler the width came from two ramps of 16 and 14 uA on equal capacitors, and the pulse ran from the first trip to the second. The width was 295 ps at tt, 425 ps at ss_cold and 203 ps at ff_hot, and the gain 0.0274, 0.0306 and 0.0199 fC/ps, a spread of 1.54 to 1 (bench `detector`, build/detector/rework-tt, rework-ss_cold and rework-ff_hot, schematic). That alone would take most of the loop's 2.4 to 1 budget for tap slope, transconductance and fine range together.

A difference of two nearly equal ramp times multiplies every error of the ramps. A timing run at the three corners (build/detector/lab/tim_tt, tim_ss_cold and tim_ff_hot, schematic) gave a ratio of the two slopes of 0.856, 0.838 and 0.873, because the two mirror devices differ in width and their ratio moves with the corner. That alone moved the width by 15% each way.

The start and end ramps are now identical, with identical trip inverters. The start ramp carries a kick capacitor Ck tied to `x3`, which falls by vdd as the ramps start, and the end ramp carries the same capacitor tied to `vss`. The start ramp therefore trips vdd*Ck/I earlier than the end ramp, whatever the slope and the trip level, and the trip delays cancel. The held slope is the ramp current over the hold capacitor, so the product of held slope and width is a ratio of currents from one mirror, a ratio of MIM capacitors and vdd. The bias current drops out, which matters once the bias block feeds `ibias`.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| gain kpd (fC/ps) | 0.0283 | 0.0267 | 0.0256 |
| charge per volt (fC/V) | 27.3 | 28.5 | 22.6 |
| held slope (mV/ps) | 1.035 | 0.937 | 1.137 |

Bench `detector`, schematic, runs build/detector/fin3-tt, fin3-ss_cold and fin3-ff_hot. The spread is now 1.10 to 1, and the gain at tt is within 4% of the first loop's 0.0274 fC/ps. At 450 MHz the gain is 0.0273, 0.0260 and 0.0247 fC/ps.

The bench's `pulse_ps` is the time the output pair is driven on, 480, 598 and 395 ps. It includes the make-before-break overlaps, in which the current splits between the output and dummy pairs, so it overstates the effective width, and `gm_ua_per_v` (56.9, 47.7 and 57.1 uA/V) understates the transconductance. A DC run of the transconductor at tt gives 61.5 uA/V, linear within 1% over 0.2 V each way (build/detector/lab/gmdc_tt, schematic). At ss_cold both bench figures fall just outside the first-cut ranges of the architecture (200 to 500 ps, 50 to 100 uA/V) while their product, which sets the gain, is within 6% of tt.
