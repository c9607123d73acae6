# Band plates without a pull-up

The first ring had a weak pfet on the lower plate of every band capacitor (w 0.42 um, l 8 um, gate on the band bit, source on vreg), meant to hold an open band's plate near vreg so that its swing never went below ground. With all bands open (code 0) the ring ran at about 480 MHz, against 850 MHz with no bands at all (ring with its inv_2 and output buffer loads on an ideal 1.5 V supply, tt, schematic). The pull-up must be long to reach a resistance well above the 4.5 fF unit's reactance, and its gate, about 28 fF each, then hangs on the plate and so on the ring node whenever the band is open.

The pull-ups were removed. An open plate now floats, and within a few cycles it settles with its low peak a little below ground, where the switch junction and channel clip it. With all bands open the off-state load is the switch junction and the 0.1 fF-per-unit plate wire in series with the capacitor, and band 0 runs at 1001 MHz at 1.15 V (vco bench, tt, schematic).
