# DTC ramp bow from the comparator input

Two effects of the comparator bent the delay line of the DTC into a bow, both found on the dtc bench by logging the start voltage and the threshold at the crossing for every code.

The comparator's common source follows the ramp and couples into `vth` through the gate of the reference-side pfet. With 0.3 pF on `vth`, the threshold at the crossing was 2.8 mV higher for code 127 than for code 0 at tt (schematic), nearly one LSB, because the long ramps of the high codes move the common source further. `vth` now has 2 pF, a pfet in accumulation with its own well on `vss`, and the rise is 0.13 mV.

The bow grew once `vth` was quiet, to -0.59 LSB at tt and -1.15 LSB at ff_hot (dtc bench, schematic), because the coupling had been hiding the second effect. The pair was then 20/0.5 um. At the low end of the window (0.07 V at tt) the common source falls to the level of the diode load, so the ramp-side pfet leaves saturation and the ramp sees its whole gate capacitance, about 80 fF. Above about 0.25 V the device saturates and the common source bootstraps most of it away. A ramp capacitance that falls with voltage makes the high codes slow. A 4/0.35 um lvt pair cut the bow to 0.28 LSB at tt, but the low end of the window at ff and -40 C (0.06 V, res and cap low) still gave 0.43 LSB (0.34 % of range). The pair is now a regular-Vt pfet of 4/0.35 um. Its higher threshold lifts the common source by about 0.5 V, which keeps the device saturated down to the bottom of the window at every corner. The tail is left with 0.20 V at ss_cold and 0.25 V at tt, enough for its 1 uA cells. The INL is 0.16 LSB at tt, 0.13 LSB at ff_hot, 0.18 LSB at ss_cold and 0.32 LSB at ff and -40 C (dtc bench, schematic).
