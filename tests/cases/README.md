# Test cases

`wrdata_pulse.txt` is generated: ngspice 45 writes it from `wrdata_pulse.sp` (`ngspice -b wrdata_pulse.sp` in this folder). The measurement tests read it as a real `wrdata` file with known edge times.
