# Detector bench run time

The detector bench is one ngspice process that runs a calibration and six sweeps in turn, each from its own operating point. In the sign-off run of commit 1ec0059 it took 23 to 25 minutes a corner while eight benches shared the machine. We ran that deck at tt with `rusage` after every transient (build/det2/prof, schematic). It printed every figure of the sign-off run unchanged.

| Run | Simulated (ns) | Measured cycles | Time points | Iterations | Analysis (s) |
| --- | --- | --- | --- | --- | --- |
| calibration | 25 | | 2909 | 9790 | 27 |
| coarse | 313 | 13 | 36644 | 125677 | 288 |
| fine | 193 | 7 | 22563 | 77323 | 154 |
| window low | 112 | 3 | 13159 | 44530 | 123 |
| window early | 193 | 7 | 22648 | 77436 | 221 |
| window late | 193 | 7 | 22563 | 77136 | 182 |
| 450 MHz | 232 | 9 | 26191 | 84225 | 186 |
| total | 1261 | 46 | 146677 | 496117 | 1180 |

The time goes into the transistor transients. Parsing and the operating point take about 4 s a run. The step sits at the 10 ps maximum on three quarters of the points, so the cost is close to 117 points and 400 Newton iterations per simulated nanosecond, and three quarters of each iteration is device evaluation. Every measured cycle needs its whole charge window, 1 ns before its edge to 18 ns after it, so the 46 cycles account for about 925 ns. The rest was the first reference period of each run, in which only the tap ran, the discarded first cycle of each run, about 12 ns after the last window and the 25 ns calibration.

## Changes

- The first reference edge comes one tap period after the tap starts (`tlead`) instead of one reference period. The window, the 1 mV decision steps and the power window of the coarse sweep move with it.
- A run ends 1 ns after the charge window of its last cycle closes, and the coarse sweep 1 ns after its power window.
- The calibration stops at 4 ns, after the first edges of `smp` and the window.

The first cycle of every run is still simulated and discarded. The short runs named below hold the calibration and the first four measured cycles of the coarse sweep. One that measured the discarded cycle instead moved the first held difference by 2.2 mV and the charge of the following cycles by up to 0.03 fC (build/det2/mini_v2 against build/det2/mini_base, schematic), and that difference decayed only over several cycles.

## Result

| Corner (schematic) | Time points before | Time points now | Minutes now | Run |
| --- | --- | --- | --- | --- |
| tt | 146677 | 123148 | 23.6 | build/det2/v1-tt |
| ss_cold | 146630 | 123095 | 21.9 | build/det2/v1-ss_cold |
| ff_hot | 146612 | 123076 | 20.9 | build/det2/v1-ff_hot |

The time points fall by 16% at every corner, against those of the sign-off run of commit 1ec0059. At tt the deck now takes 416967 iterations instead of 496117 (build/det2/prof_v1 against build/det2/prof, schematic). The minutes did not fall with it. They are wall time on a machine shared with other runs, and the cost of an iteration rose from 2.4 to 3.0 ms between the two profile runs as the load changed, so the old deck's 20.1 minutes at tt and these runs are not a like-for-like comparison.

Every cycle was compared with the sign-off run at the same corner. The offsets agree within 0.2 ps, the held differences within 0.09 mV and the charges within 0.0024 fC, except two cycles at ff_hot whose held differences moved by 0.24 and 0.31 mV (charges 0.0055 and 0.0071 fC) with their offsets unchanged. The pulse width, the supply currents and the decision times agree within 0.01 ps or 0.01%. ngspice keeps a `meas` result to seven significant digits, so an edge after 100 ns is known to only 0.1 ps. The earlier start changes that rounding, and the fine sweep, which is placed from the zeros of the coarse sweep, moves with it, which accounts for its differences. All of them are inside the bar we set for this change, 0.2% of a period (2.9 ps at 696.875 MHz) for an edge and 1 mV for a voltage, and the charge figures are compared in the table below.

| Row figure | tt | Change | ss_cold | Change | ff_hot | Change |
| --- | --- | --- | --- | --- | --- | --- |
| linear range, window centred (%) | 11.5971 | +0.0018 | 10.3719 | +0.0008 | 10.5603 | +0.0037 |
| linear range, window early (%) | 8.48181 | -0.0105 | 7.33307 | +0.0002 | 7.62125 | -0.0119 |
| linear range, window late (%) | 8.47071 | -0.0040 | 7.32111 | -0.0009 | 7.58379 | -0.0113 |
| linear range, 450 MHz (%) | 8.96401 | -0.0003 | 9.51989 | +0.0007 | 8.68884 | +0.0023 |
| gain (fC/ps) | 0.0282846 | +0.12% | 0.0266721 | -0.08% | 0.0257184 | +0.29% |
| charge zero (% of period) | 0.410041 | -0.0019 | -1.63730 | +0.0008 | 1.43990 | -0.0036 |
| sign errors, centred, displaced, 450 MHz | 0, 0, 0 | none | 0, 0, 0 | none | 0, 0, 0 | none |
| charge with the window low (fC) | 0.000865530 | -1.6e-7 | 0.000544462 | +2.1e-7 | 0.000554546 | -5.4e-7 |

## What did not help

- A 40 ps maximum step cut the points of the coarse sweep by 60% but moved held differences by up to 16 mV and charges by up to 1.1 fC, and one comparator decision changed sign in the coarse and fine sweeps (build/det2/tm40, schematic). With `trtol=1` as well, the held differences still moved by 6.7 mV (build/det2/mini_t40).
- `option bypass` gave the same iteration count and no shorter run (build/det2/mini_byp).
- Removing the decision comparator from the sweeps that do not time it, with only its clock cells kept as the load on `smp`, moved no held difference by more than 0.001 mV (build/det2/mini_x) but could not be built into the deck. ngspice's `.if` makes the kit's model files fail on undefined parameters.

The 12-minute goal is not met. Of the 1058 ns that a corner now simulates, all but about 25 ns are measured cycles and discarded first cycles, and they need the 10 ps step for their accuracy.
