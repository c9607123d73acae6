# Divider: charge sharing in the flop's first stage

The first netlist put the clock pfet of each flop's first stage next to vdd, above the logic pfets. With a constant modulus of 4 at 696.875 MHz (a short run at tt from the run folder, schematic), the divider divided by 8 instead of 12. In cell 2 the flag falls just after the clock edge at which the state flop must hold q2 low. Its pfet then connected the charged stack nodes to x while the clock pfet was off, x rose to 0.94 V in the evaluation phase, y discharged and q2 rose four VCO cycles early.

The clock pfet now sits next to x, so nothing in the stack reaches x while the clock is high, and the same run divides by 12. Every flop in the divider keeps that order, and the falling-edge window flops keep the clock nfet next to x for the same reason.
