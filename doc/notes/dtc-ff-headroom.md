# DTC headroom at ff_hot

The DTC's currents are copies of the bias block's constant-gm current, which is 6.5 uA at ss_cold and 15.9 uA at ff_hot against 9.9 uA at tt. The range only depends on the ratio of the DAC and ramp currents times R x C, but the start-voltage window scales with the current times R. With 4 uA DAC cells its top sat at 0.74 V at ff_hot.

There, the 2 um nfet that steers the ramp current into the DAC load during the hold dropped 0.36 V, which took the ramp cascode out of saturation and compressed the start voltages of the first 10 codes by 0.3 LSB (dtc bench with the start voltage logged for every code, ff_hot, schematic). At release the same node was also left floating for about 0.1 ns, because the dump switch opened one gate before the charge switch closed. It rose to 1.05 V and then emptied into the ramp capacitor with a charge that depended on the code.

The steering switches are now 6 um and the dump switch opens two gates after the charge switch closes. The DAC cells are 3 uA, which puts the window top at 0.58 V at ff_hot and cut the DTC's power at tt from 1.37 mW to 1.11 mW. The start voltages are now linear within 0.03 LSB at tt, ss_cold and ff_hot (same logging, schematic).
