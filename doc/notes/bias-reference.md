# Bias reference voltage

The first vref was the constant-gm core current through a res_high_po resistor. A constant-gm current goes as 1/(mu R^2), so the product with R goes as 1/(mu R), and the ldo bench gave vref = 1.072 V and 15.9 uA on the ib pins at ff_hot against 0.750 V and 9.9 uA at tt (schematic). That would have put vreg above vdd at the fast corner.

vref now comes from a current-mode bandgap (two vertical pnp of 1 and 8 units, R1/R0 near 10) with its own amplifier, and the ib pins stay on the constant-gm core. The first amplifier was a single pfet-input stage driving the pbg gates directly. Its output sat 0.1 to 0.5 V away from its load diode over the corners, which is a systematic offset of several millivolts at its gain of roughly 80, added to a dVEB of only 57 mV. The reference then rose from 0.758 V at -40 C to 0.843 V at 125 C at tt (bias alone, dc temperature sweep). A second stage (an nfet into the pbg diode, sized to the same current density as the first-stage load) removed the offset, and vref now stays between 0.748 V and 0.752 V from -40 C to 125 C at tt, ss and ff (same sweep, schematic).

The amplifier and the core resistors were later rebuilt for mismatch, and the note on the bias reference under mismatch describes the present circuit.
