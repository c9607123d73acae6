# Bandgap start-up

The bandgap first had the usual start-up: a weak pull-up, an nfet detector on nodea, and an nfet that pulled pbg down while nodea was low. In the power-up transient (vdd from 0 to 1.8 V in 1 us, bias and regulator together, tt, schematic) vref settled near 0.33 V instead of 0.75 V. The loop through the detector, pbg and nodea relaxation-oscillated at about 20 MHz, and the kick was strong enough to keep the slower amplifier pinned low.

Without any kick the bandgap does start, because with no current both R1 taps sit at 0 V, the amplifier rests at its balance point and the second stage pulls pbg down, but it took 13 us to reach 95 % at ss_cold. The detector now drives an nfet follower that lifts the amplifier output, the slow node with the 3 pF compensation capacitor, instead of pbg. vref reaches 95 % of its final value 9.0 us after the start of the ramp at tt, 10.6 us at ss_cold and 7.5 us at ff_hot (ldo bench, schematic), and a 100 us ramp also starts at ss_cold and ff_hot.

The amplifier and its start-up were later rebuilt for mismatch, and the note on the bias reference under mismatch describes the present circuit.
