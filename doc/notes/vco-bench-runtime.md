# Run time of the vco bench

The vco bench runs 133 jobs, each an operating point with the ring held followed by a transient of a few estimated periods. At tt 6 jobs repeat once to trim the start load, so the bench solves 139 operating points and 139 transients. In the sign-off run of commit 1ec0059 it took 14 to 18 minutes a corner, with eight bench runs sharing the eight cores.

## Where the time went

We ran the first 12 jobs of the tt deck with ngspice's `rusage` (run folder `build/vco2/ab`, schematic). Device evaluation took 81% of the analysis time, so the time follows the Newton iteration count.

| Part | Iterations | Share |
| --- | --- | --- |
| Operating points, 13 of them | 10598 (815 each) | 27% |
| Transients, 5744 time points | 28251 (4.9 a point) | 73% |

- The plain Newton attempt at the held operating point never converges. Its 100 iterations are lost on every job, and dynamic gmin stepping then needs about 700 more.
- Every transient runs at its step bound, a fiftieth of the estimated period. The seventh rising crossing, the last edge that is measured, comes about 6.8 estimated periods after the start, and the run went on to 8.5.
- About 2.8 periods of each transient pass before the third rising crossing, where the measurement starts. This is the settle-in from the held state that the start-load trim is built around.

## Changes

- The deck sets `autostop` and holds one netlist measure at the seventh rising crossing, so each transient ends at the time point after that edge. The time steps do not depend on the stop time, so every crossing and current is the same to the last printed digit. We checked this on the first 60 jobs at tt (`build/vco2/ab`, schematic).
- The held operating point skips the plain Newton attempt (`noopiter`) and steps gmin by 5 rather than 10 (`gminfactor=5`). The operating point took 559 instead of 815 iterations a job at tt (first 12 jobs) and 607 instead of 963 at ss_cold (first 26 jobs). Factors of 2, 3, 4, 6, 8, 20 and 100 did worse than 5 at one corner or more.
- The control section ends with `quit`. With a netlist measure present, batch mode otherwise ran the circuit once more after the section and reported the measure as failed.

The operating point is the same in every printed digit, but its last digits move, and that shifts some crossings slightly. The largest shift is well inside 0.2% of a period at every corner. The trim takes the same number of repeats as before at every corner.

## Results

Whole bench, schematic, against the sign-off run of commit 1ec0059. Minutes are wall time on the shared machine, which carried four to eight other simulations throughout. Run side by side under the same load, the old deck took 17.9 minutes at tt (`build/vco2/pair_base`) and the new one 14.2, a cut of 21%.

| Corner | Run folder | Minutes | Transient time points, before and after | Largest edge shift | Largest current change |
| --- | --- | --- | --- | --- | --- |
| tt | `build/vco2/final_tt` | 14.2 | 66096, 52510 | 0.014% | 0.56 uA |
| ss_cold | `build/vco2/final_ss_cold` | 15.8 | 70120, 55540 | 0.022% | 0.43 uA |
| ff_hot | `build/vco2/fast_ff_hot` | 13.7 | 63118, 50107 | none | none |

Edge shifts are the largest change of the third or seventh crossing of any run, as a share of the measured period. Currents are the averages of i(vldo) and i(vring) over the measured cycles. The figures of the three rows are these (schematic):

| Row | Figure | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
| --- | --- | --- | --- | --- | --- | --- | --- |
| output_low | fmin_mhz | 269.004 | 269.004 | 200.132 | 200.132 | 349.375 | 349.375 |
| output_high | fmax_mhz | 999.745 | 999.745 | 882.185 | 882.185 | 1084.9 | 1084.9 |
| band_overlap | overlap_pct | 9.02503 | 9.02515 | 6.26806 | 6.26804 | 10.9735 | 10.9735 |

The other figures the bench prints (band_sweep_failures, start_mismatch_ua, band_700, f_band700_mhz, kvco_mhz_per_v, supply_gain_per_v, iring_ma) are unchanged at every corner. The runs also print the stop measure as tcross_end, which no row reads.

The tuning-curve plot is still drawn by `benches/plot_vco.py` from the bench's `vco_tuning.txt`. At tt its frequencies moved by at most 0.0032%, so `doc/plots/vco_tuning.png` was not redrawn.

## Not done

The goal of 8 minutes a corner is not reached. The remaining work is the held operating point of every job and the settle-in before the third crossing, both of which set what the bench measures. We tried these as well:

- Device bypass (`bypass=1`) moved band 0 at 1.15 V from 999.745 to 997.152 MHz (0.26%) and saved no time, so it was dropped.
- Nodesets from the tt operating point on the bias and regulator nodes cut the operating point to about 75 iterations at tt. At ss_cold and ff_hot the same values fell back to gmin stepping, and nodesets must be written before the deck is read, so this was dropped.
- A larger `itl2` (100 or 200) and source stepping alone took more iterations, and spice3 gmin stepping failed outright.
