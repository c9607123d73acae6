# Filter: bandwidth at the slow corner's 450 MHz channel

## What failed

With R at 20 kOhm the model bench gave a closed-loop bandwidth of 0.957 MHz on the 450 MHz channel at ss_cold, under the specification's 1 MHz (build/main/model-ss_cold, model on the schematic fit). The band rule keeps the fastest band that is not faster than the channel at vmid, so vctrl settles at or above vmid. On band 17 at ss_cold the ring's gain there is only 86 MHz/V, and the detector's gain had fallen to 0.0215 fC/ps after the sampler's output stage was widened for linear range (see the note on the detector linear range). The loop gain at that channel was the lowest of every corner and channel.

The same runs gave 1.53 to 1.63 MHz at tt and 1.93 to 2.00 MHz at ff_hot (build/main/model-tt and model-ff_hot), with peaking of 1.07 dB (tt), 1.30 dB (ss_cold) and 1.06 dB (ff_hot).

## Fix

R rises to 24 kOhm (`spice/filter.sp`, the same res_high_po_0p69 at l = 50.1 um). The proportional path sets the crossover of this loop, so the bandwidth rises by about the ratio of R, while the zero moves down to about 0.17 MHz and the peaking falls. C1 and C2 are unchanged.

| Corner | Bandwidth (MHz) | Peaking (dB) | Run |
| --- | --- | --- | --- |
| tt | 1.87 to 2.01 | 0.81 | build/main/modelR-tt |
| ss_cold | 1.145 to 1.765 | 0.98 | build/main/modelR-ss_cold |

Both rows are from the model bench on the schematic fit, over 450, 575 and 700 MHz. The fast corner has the highest loop gain, and the linear model on the 24 kOhm values puts it at about 2.1 to 2.4 MHz, inside the 4 MHz limit. The sign-off run gives the figure that counts.

## Side effect

The loop's proportional gain rose by a fifth, and the gain trim's replica of the loop was not changed with it. At tt the fractional spur after calibration went from -34.9 to -28.9 dBc (F = 1/4096, K 716.5 against a true 690.5), so the trim's bias at small fractions is dealt with in the note on the gain trim's bias.
