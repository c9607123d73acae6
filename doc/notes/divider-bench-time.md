# Divider bench: run time

The divider bench took 29 minutes a corner in the sign-off run of commit 1ec0059, the longest of the block benches. Its deck ran three transients in one circuit: the band probe, the main run on the ring at 700 and then 450 MHz, and the 1.1 GHz count on trapezoid clocks. Every run carried the ring, regulator, bias and ring-side divider as well as the second divider and its LFSR, 1068 transistors and 5846 equations, and the two later runs were reached by `alterparam` and `reset`, each of which parses the kit models again.

## Where the time went

We ran the deck of that sign-off run at tt directly in ngspice with `rusage all` after each transient (`build/div2/prof`, schematic). It took 27.0 minutes.

| Run | Time points | Iterations | Analysis (s) | Matrix load (s) |
| --- | --- | --- | --- | --- |
| band probe, 62 ns at 15 ps | 4154 | 17558 | 125 | 97 |
| main run, 356 ns at 15 ps | 23680 | 99234 | 741 | 558 |
| 1.1 GHz count, 127 ns at 5 ps | 26835 | 84763 | 682 | 500 |

Each load of the deck took a further 20 to 30 s, mostly in expanding the kit's models. The step is set by the maximum step in all three runs, and no step was rejected. Device evaluation is three quarters of the analysis time, so the cost of a run follows the number of transistors in the circuit. In the 1.1 GHz count the ring side, about two thirds of the transistors, sat idle at 5 ps steps.

## Changes

- The 1.1 GHz count has its own deck, `benches/divider_speed.sp` (bench `divider_speed`), with the reset buffer, the trapezoid clocks, the divider with its loads and the LFSR. The row `divider_count_fast` reads `divider_speed.count_errors_fast`. The two halves shared only vdd and the reset buffer, and the reset has settled long before the first counted window.
- The ring deck no longer holds the second divider. An `.if` on a parameter cannot select one half of a single deck, because with `.if` present ngspice evaluates the kit's parameter files in file order and fails on their forward references.
- The main run alters the band sources in place instead of `alterparam` and `reset`, which saves one parse of the kit models.

The cycles, windows, bands, loads, steps and pass rules are unchanged.

## Effect

The same profile of the new decks at tt (`build/div2/prof_new_ring`, `build/div2/prof_new_speed`, schematic):

| Run | Equations | Time points | Iterations | Analysis (s) | Matrix load (s) |
| --- | --- | --- | --- | --- | --- |
| band probe | 3884 | 4154 | 17578 | 109 | 85 |
| main run | 3884 | 23680 | 99270 | 590 | 459 |
| 1.1 GHz count | 1999 | 26835 | 83661 | 221 | 167 |

The time points are those of the old deck and the iterations nearly so, but each costs less. The ring deck took 12.0 minutes and the speed deck 3.8 minutes, against 27.0 minutes for the old deck. These profile runs call ngspice without the compatibility mode that sign-off selects, so their figures differ slightly from those of the sign-off runs.

Through `signoff sim` on this 8-core machine, with six to eight other runs beside it:

| Corner | divider (min) | divider_speed (min) | folders |
| --- | --- | --- | --- |
| tt | 10.9 | 3.2 | `build/div2/tt2`, `build/div2/speed_tt1` |
| ss_cold | 13.2 | 4.5 | `build/div2/ss2`, `build/div2/speed_ss_cold` |
| ff_hot | 12.6 | 4.5 | `build/div2/ff2`, `build/div2/speed_ff_hot` |

The old deck took 29 minutes a corner in the sign-off run, and 27.0 minutes in the profile above.

## Figures against the sign-off run

| Corner | window_centring (%) | divider_count | divider_count_fast | windows counted, 700 MHz and 1.1 GHz |
| --- | --- | --- | --- | --- |
| tt, sign-off run | 4.3815 | 0 | 0 | 8, 9 |
| tt, new decks | 4.37907 | 0 | 0 | 8, 9 |
| ss_cold, both | 1.8587 | 0 | 0 | 9, 9 |
| ff_hot, both | 6.06773 | 0 | 0 | 8, 9 |

At ss_cold and ff_hot the ring deck prints every figure exactly as before, as the speed deck does at all three corners, where every window edge it measures lies within 0.01 ps of the old run.

At tt the operating point that starts the main run holds the divider's modulus register in the other state (`xdivider.mod0` high instead of low), because the divider's dynamic nodes have more than one DC solution and the removed second divider changed the path that ngspice took to one of them. The windows then fall one VCO cycle later, on the same modulus sequence. The printed delays moved by at most 0.08 ps, the mean offsets by at most 0.0014% of a period, the worst offset by 0.0024% of a period (4.3815% to 4.3791%), the frequencies by 0.012% and the power by 0.04 uW. The bands and counts are the same.
