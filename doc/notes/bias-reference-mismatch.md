# Bias reference under mismatch

The bandgap reference of the bias block now holds vref within -1.0% and +1.4% of its nominal value over the 30 mismatch samples at tt, and it has one operating state. Before the change the same samples spread vref from 0.317 to 0.927 V, which left nine samples of the quadrature bench without a band near 700 MHz.

## Cause

We ran the bias block and the regulator with their consumer loads in a short deck (`benches/bias.sp`), once as a DC operating point and once from a 2 us supply ramp to 40 us. With the earlier circuit the 30 samples at tt gave vref from 0.317 to 0.927 V, sigma 147 mV, and an input difference (nodea minus nodeb) from -38.9 to +22.9 mV (`build/bias/bench-old-tt`, schematic). In three samples the operating point sat 326 to 394 mV below the value that the supply ramp reached.

The spread had three sources.

- The amplifier's pfet pair (w 10, l 0.5, m 2) sensed the 0.4 taps of R1, so an offset at its gates moved vref by about 17 mV per mV. The kit draws one threshold value per instance whatever its m, so each side of the pair matched like a single 5 um2 device, about 2.6 mV sigma.
- The nfet loads (w 4, l 2) added about as much again, referred to the input.
- The bandgap mirror (xba, xbb, xpr at w 10, l 0.5) ran at a gm/I of 15 per volt, so the current of xpr, and with it vref through R2, followed the threshold mismatch of 5 um2 devices directly.

The low state comes from the current-mode bandgap itself. While both pnp carry almost nothing, each branch is R1 alone and nodea equals nodeb at any current, so the amplifier's offset decides where the loop rests. With equal R1 an offset of one sign balanced the small pnp difference near nodea = 0.52 V at tt, where vref was about 0.33 V. The start-up detector releases at 0.4 V and never saw that state.

## Fix

| Part | Before | After |
| --- | --- | --- |
| Amplifier input | pfet pair w 10 l 0.5 m 2 on the 0.4 taps | nfet_01v8_lvt pair w 60 l 8 on nodea and nodeb |
| Amplifier loads | nfet w 4 l 2 | pfet w 20 l 8 |
| Amplifier tail | pfet, 5 uA from pgate | nfet, 1.25 uA from ngate |
| Drive of pbg | nfet xbs from amp | pfet xb5 into the nfet mirror xb6 and xbs, 10 uA into xbd |
| Compensation | 3 pF nfet gate on amp | 14 pF MIM from amp to vdd |
| Mirror xba, xbb, xpr | pfet w 10 l 0.5 | pfet w 60 l 12 |
| R1 (branch a, branch b) | 250 and 250 kOhm, 0.35 um wide | 237 and 228 kOhm, 0.69 um wide |
| R0, R2 | 0.35 um wide | 0.69 um wide, 22.1 and 134 kOhm |
| Start-up | nfet follower lifts amp | nfet pulls amp down |

The pair now senses the whole node voltage, and lvt devices keep the tail in saturation with the nodes at 0.52 V at ff_hot. Nodea drives the output side, so a rise in amp now lowers the currents and the start-up pulls amp down instead of up. With en low, xoffa holds amp at vdd and xoffs holds nd at vss, so xb5 and xbs stay off. A 1 mV source in series with the gate of xb1 moved vref by 6.9 mV at tt without mismatch (`build/bias/os0` and `build/bias/os1`, schematic).

R1 of branch a is 3.8% larger than R1 of branch b. While the pnp are off, nodea then sits 3.8% above nodeb, and the amplifier drives the currents up from any level below the working point, so no offset within many sigma can hold a second state. R0 was then set for the flattest vref over temperature and R2 trimmed to 0.75 V at tt. All three resistors share one width, so their ratios hold over the resistor corners.

## Loop stability

The first version of the new amplifier oscillated near 1 MHz after the supply ramp at all three corners (`build/bias/n2-CORNER`), with amp swinging from 0.2 to 1.8 V at tt (`build/bias/w1`, schematic). The compensation was then a pfet gate from amp to vdd, and at the working point amp leaves that gate barely inverted, so it gave a small fraction of its 13 pF. It is now a MIM capacitor, whose value does not depend on the bias. The tail is 1.25 uA to keep the loop well below the pole at pbg, which the large mirror gates set, and xbd carries 10 uA to raise that pole. A 100 nA step into nodeb now overshoots the final pbg shift by 14% at tt and ss_cold and 13% at ff_hot (`build/bias/w8-CORNER`, schematic).

## Results

Every figure is from the schematic. Nominal and 30-sample figures come from `benches/bias.sp` under `signoff sim` with signoff's own seeds. The earlier circuit's nominal figures come from the exploration deck that preceded it (`build/bias/nom-CORNER`).

| Figure | tt | ss_cold | ff_hot | Run |
| --- | --- | --- | --- | --- |
| vref without mismatch, earlier circuit (V) | 0.7507 | 0.7514 | 0.7485 | `build/bias/nom-CORNER` |
| vref without mismatch (V) | 0.7504 | 0.7480 | 0.7375 | `build/bias/bench-CORNER` |
| vreg without mismatch (V) | 1.4991 | 1.4945 | 1.4728 | `build/bias/bench-CORNER` |
| vref over 30 samples (V) | 0.7430 to 0.7612 | 0.7397 to 0.7601 | 0.7266 to 0.7475 | `build/bias/bench-tt`, `build/bias/mc8-CORNER` |
| vref sigma over 30 samples (mV) | 4.3 | 4.8 | 5.0 | same |
| Operating point against ramp, worst sample (mV) | 0.006 | 0.007 | 0.001 | same |
| Ramp start to 95% of vref (us) | 3.55 to 3.59 | 4.15 | 3.09 | `build/bias/bench-CORNER` |

The ss_cold and ff_hot samples were run before a 5 fF wire load went on nd, with a deck that prints the same measures. At tt the two versions gave the same 30 values to 0.01 mV. At tt without mismatch vref read 0.7455, 0.7488 and 0.7446 V at -40, 27 and 125 C before the final 0.2% trim of R2 (`build/bias/temp8`). At ff_hot vref is 1.7% below tt, against 0.3% for the earlier circuit, and 0.6% of it comes from the temperature alone.

With en low the block draws 2.4 nA at tt and 0.35 uA at ff_hot, as before, and after en rises vref reaches 0.71 V in 2.0 us at tt and 1.7 us at ff_hot (`build/bias/en9-CORNER`).

The vco rows still hold at every corner (`build/bias/vco-CORNER`, schematic, one core each, three runs at once on a machine carrying other simulations). The earlier circuit's tt run is the one made with the present output buffer (`build/quad/vco_tt` in the quadrature study).

| Figure | tt, earlier circuit | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| fmin_mhz | 263.5 | 263.2 | 194.0 | 330.7 | 450 or less |
| fmax_mhz | 933.9 | 932.9 | 816.6 | 985.2 | 700 or more |
| overlap_pct | 9.35 | 9.36 | 6.41 | 11.53 | 5 or more |
| Bench time (min) | 10.9 | 9.2 | 11.4 | 8.6 | |

The ldo bench ran at every corner with both circuits (`build/bias/ldo-CORNER` and `build/bias/ldo-old-CORNER`, schematic, under a minute each). The ib pins read the same current, and vref now reaches 95% of its final value 2.4 to 3.4 us after the ramp begins instead of 7.6 to 10.6 us. The rejection at 10 MHz, which the ripple case needs at 30 dB or more, moved by at most 4.3 dB and stays at 34.1 dB or more.

| Figure | tt, earlier | tt | ss_cold, earlier | ss_cold | ff_hot, earlier | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| t_start_us | 8.99 | 2.80 | 10.65 | 3.35 | 7.56 | 2.35 |
| psrr_10mhz_db at 3 mA | 42.9 | 43.0 | 43.5 | 42.0 | 50.0 | 45.6 |
| psrr_10mhz_2ma_db | 36.2 | 35.5 | 34.8 | 34.1 | 36.6 | 35.2 |
| psrr_10mhz_4ma_db | 42.3 | 44.6 | 37.3 | 38.7 | 45.6 | 50.7 |
| psrr_1mhz_db | 38.1 | 36.4 | 33.8 | 37.9 | 40.1 | 36.9 |
| psrr_min_db, 1 kHz to 100 MHz | 26.3 | 22.7 | 23.3 | 21.1 | 27.3 | 23.7 |
| iq_ua | 582 | 586 | 558 | 560 | 635 | 629 |

The lowest rejection fell by 2.2 to 3.6 dB, near 100 kHz, where the bandgap loop has little gain left. An AC run of the bias block and regulator at tt gave vreg 25.1 dB below vdd at 100 kHz against 39.4 dB before, and 48.9 dB against 36.5 dB at 1 kHz (`build/bias/ac-new`, `build/bias/ac-old` and `build/bias/ac3`, schematic). At 100 kHz ngate follows vdd at 19 mV/V, the tail carries that into the load diode, and xb5 passes it on to pbg, which then sits 7 mV/V off vdd and moves the current of xpr. No row bounds the rejection below 10 MHz, and this path is not fixed.

The quadrature bench measured all 30 samples at tt, and all 240 spacings lie from 349.57 to 362.49 ps against 345.1 to 369.1 ps, with a mean of 357.15 ps, a sigma of 2.31 ps and 1.94 to 2.99 ps per pair (`build/bias/quad4`, schematic). Its band search now aims at a period 0.25% long, the bias of its coarse step. Aimed at 700 MHz itself, sample 22 settled on band 6, which the measured run put at +2.03%, and never tried band 7 (`build/bias/quad3`). With the new aim band 7 gave 693.0 MHz in the coarse run and the sample measured. The 30 samples took 2.7 minutes on three cores, 7.3 processor minutes.

## Not run

- No extracted layout exists for the bias block.
- The loop, settle, dtc, pump, detector and divider benches were not run again. The ib pins and vmid come from parts of the block that did not change.
- Mismatch was run at tt for the quadrature bench and at all three corners for the reference alone.
