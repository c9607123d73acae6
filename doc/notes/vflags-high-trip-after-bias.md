# Edge flag high trip after the bias change

The edge flags take both thresholds from a ladder of 30 units on vreg. The redesigned bias reference sits 1.7% lower at ff_hot than at tt, so vreg there fell to 1.473 V. The high tap at 23 units then tripped at 1.1286 V in the CI run of c357a57 (schematic), under the 1.13 V bound, while tt read 1.1505 V and ss_cold 1.1477 V.

The high tap now sits a quarter unit higher, between resistors of l = 2.25 and 6.75 um in place of one 9 um unit. One `signoff sim` run of the vflags bench at each corner (schematic) gave:

| Corner | Low trip (V) | High trip (V) |
| --- | --- | --- |
| tt | 0.4502 | 1.1634 |
| ss_cold | 0.4484 | 1.1604 |
| ff_hot | 0.4422 | 1.1413 |

Delay, kick and current did not move (0.27 to 0.52 ns, 1.6 to 4.7 uV, 3.2 to 4.3 uA). The trips still follow vreg, so the flags move with any later change of the reference.

The ladder has since been replaced by a divider of three resistors, whose taps are centred between the bounds over tt and ff_hot. The vctrl edge flags note gives its sizes and results.
