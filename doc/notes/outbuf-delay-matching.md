# Output buffer delay matching

The first 30-sample run of the quadrature bench (tt, schematic, run folder `build/quad/mc1`) spread the quarter spacings from 327.5 to 389.7 ps, with a sigma of 8 to 13 ps per pair against the 3 ps budget. 41 of the 168 spacings it measured fell outside 345.1 to 369.1 ps. That run still used a 28 ps step, which reads the spacing within 0.4 ps, so the step does not explain the spread.

## Cause

The buffers, not the ring, set the spread. Two of those samples were run again with the ring nodes saved, and the spacing was read on both sides of the buffers (`build/quad/probe`, ring3 and ring7, schematic).

| Sample | Ring node spacing (ps) | Buffer rise delay (ps) |
| --- | --- | --- |
| 3 | 354.7 to 359.7 | 248 to 273 |
| 7 | 352.0 to 358.2 | 271 to 306 |

The input stage was an inverter of w 1.5 and 0.75 um at minimum length. It drove the 14 um driver stage, so the node between the stages moved slowly, and the delay followed the threshold of the 0.75 um nfet closely. The kit gives such small devices a large mismatch. Nine instances of a 1 um by 0.15 um nfet at a gate voltage of 0.9 V drew from 65% to 114% of the nominal current (`build/quad/probe`, mm1 to mm3).

## Fix

The input stage is now four times as wide, w 6 and 3 um at the same 2:1 ratio, and the driver is unchanged. The sizes came from a probe of 40 buffers with mismatch on, each fed from one pulse source through 1 kOhm and 190 fF (same folder, `runbuf.sh`, schematic). The probe is a sizing aid, not a bench. It gave a rising-delay sigma of 16.5 ps for the old stage and 3.5 ps for the new one, and 3.4 ps for the falling delay, so both edges stay matched. A 1:1 stage (4.5 and 4.5 um) matched the rising edge better but gave up the falling one.

The wider stage puts about 12 fF more on every ring node, and all eight nodes carry it alike. At tt band 10 at 0.91 V fell from 700.2 to 664.1 MHz, and band 8 now gives 699.3 MHz (`build/quad/nom3` and `build/quad/fix1_nom`, 28 ps step). We ran the vco bench again at tt with the new buffer (`build/quad/vco_tt`, schematic, 10.9 minutes on one core).

Before is the sign-off run of commit cfce1e4 that the README reports.

| Figure | Before | After | Limit |
| --- | --- | --- | --- |
| fmin_mhz | 269.0 | 263.5 | 450 or less |
| fmax_mhz | 999.7 | 933.9 | 700 or more |
| overlap_pct | 9.03 | 9.35 | 5 or more |

The top band lost 6.6% at tt. The same loss would leave about 824 MHz at ss_cold against 882 MHz before, but ss_cold and ff_hot were not run. The divider, detector and loop benches were not run again either. They find their bands by search, so only their recorded figures date from before this change.

After the change the 30-sample run measured every spacing between 351.3 and 362.6 ps, with a sigma of 1.7 to 2.6 ps per pair (`build/quad/fix1`, 28 ps step). The figures of record are in the note on the quadrature bench.
