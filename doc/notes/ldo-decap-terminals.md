# Regulator decoupling wired through the drain

The first netlist placed the 258 pF nfet decoupling as `xdec vreg vss vss vss`, which puts vreg on the drain and ties the gate to vss. The device was off and added only its junction capacitance, and the same slip sat on the vref and vmid filter capacitors of the bias. The ldo bench gave 4.6 dB of rejection at 10 MHz at tt and vref showed 0.19 V/V of supply ripple at every frequency (schematic). The kit fets take `d g s b`, so a MOS capacitor is written with the plate node on the gate (`xdec vss vreg vss vss`). The filter capacitors were later moved to MIM, which has no such bias dependence.
