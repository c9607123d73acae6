# DTC comparator offset and low-code error

The DTC's comparator decides on a slow ramp (86 mV/ns at tt), so it is still in its linear region when the ramp of code 0 is released a few LSB below the threshold. If the threshold margin is small, the comparator starts each code from a different internal state and the first codes come out early. The threshold reference is therefore set about 10 LSB above the code-0 start voltage, from the same resistor units as the DAC load so that the margin holds in LSB at every corner.

An earlier comparator was a pfet pair with diode loads and a mirror output stage (gain 2) into an inverter. Its output node balanced wherever the pfet mirror and the nfet mirror happened to agree, and the inverter's threshold did not follow it. The trip point sat +8 LSB above the reference at ff_hot and 6 LSB below it at ss_cold (comparator alone, dc sweep, schematic), so at ss_cold the effective margin of code 0 fell from 19 to about 12 LSB and the first codes decided up to 15 ps early. The dtc bench then gave 0.44 LSB of INL at ss_cold (0.35 % of range, schematic), most of it over the first 20 codes.

A third stage now copies half of the second stage's pfet mirror device against a sink made of copies of both diode loads, which carry the tail current together. It trips a fixed distance past the mirror's balance, and that distance hardly moves between corners: the offset stayed between +3.5 and +3.8 LSB at tt, ss_cold and ff_hot (comparator alone, dc sweep, schematic, with the 20/0.5 um pair of that time). A full-size copy trips at the balance itself, which saves 0.2 ns of t0, but the code-0 margin is then only the reference's 10 LSB and the INL rose to 0.33 to 0.38 % at the three corners (dtc bench, schematic). The low-code step is gone, and the INL is now 0.18 LSB (0.14 %) at ss_cold on the dtc bench (schematic). t0 is 1.36 ns at tt.
