# Regulator supply rejection at 10 MHz

The first regulator held its pass gate to vdd with pfet MOS capacitors of L = 10 um and relied on the pass device's output resistance for rejection above the loop crossover. The ldo bench gave 17.5 dB at 10 MHz at tt (schematic), far short of 30 dB.

Two causes were found. The long pfet capacitors sit below their threshold, because the kit's pfet threshold grows with length and passes 1.1 V for L of 1 um and longer at ss_cold, while the pass gate is only 0.8 to 1.1 V below vdd, so they were in depletion and added little capacitance. With a 50 pF MIM capacitor from gate to vdd in their place, the gate still missed vdd by about 1 %, because the 0.45 pF gate-drain overlap of the 8000 um pass device works against the gate capacitance and the amplifier output adds its own share. Together with the pass output conductance (0.58 mS at tt, 0.83 mS at ss_cold at 3 mA) this leaves an effective conductance of 1.0 to 1.5 mS from vdd to vreg against 250 pF, so the passive floor was 24.7 dB at tt, 21.7 dB at ss_cold and 25.9 dB at ff_hot (loop-break copy of the regulator in the run folder, 3 mA resistor load). Doubling the decoupling to 500 pF still left ss_cold near 27 dB.

We kept the 50 pF MIM gate capacitor and added a ripple canceller: an nfet from vreg to vss whose gate is AC-coupled to vdd and whose bias comes from a 1:200 replica of the pass device, so that its transconductance follows the load current and, through its weak-inversion gm/I, the temperature. It draws back the ripple current that the pass device leaks. The ldo bench then gives 33.7 dB at tt, 34.4 dB at ss_cold and 35.3 dB at ff_hot at 3 mA, and 33.1 to 35.4 dB at 2 and 4 mA (schematic).

The canceller's size is a compromise over supply voltage. The leakage grows by about 1.6 times when vdd - vreg falls from 0.39 V to 0.21 V, while the canceller's gm only follows temperature. The supply crossings run from the run folder show ff at 125 C and 1.71 V at 29.2 dB and ss at -40 C and 1.89 V at 29.6 dB. A source-degenerated canceller fixed both crossings (30.9 dB and above) but lost the load tracking and fell to 26.3 dB at 4 mA, so it was not kept.

The canceller and the 50 pF gate capacitor described here belong to the first regulator. The settling rework replaced both, and its own note gives the present design and figures.
