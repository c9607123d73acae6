# Starting the regulator in its running state

The vco bench solves its operating point with the eight ring nodes held in one phase, because the free operating point of a symmetric ring is its metastable point. Held that way, the ring drew 2.67 mA from vreg, while running it draws about 1.7 mA. The regulator settles in microseconds, so in the first transient (band 0, vctrl 0.8 V, tt, schematic, 3 us) vreg rose from 1.50 V to 1.68 V within 100 ns and was still 7 mV high after 3 us. A run of a few cycles therefore measured a ring on a drifting supply, and a 190 uA start error moved the frequency by 0.4%.

The held state now places n3 part-way, so the held ring draws less than it does running (1.16 mA against 1.70 mA, regulator load at tt), and a start load (a kit nfet in series with a resistor) makes up the rest at the operating point and switches off within 20 ps. Each run measures the regulator current at the operating point and averaged over the measured cycles, trims the resistor and repeats the run, at most three times, until the two agree within 20 uA. The sweep at tt ends with the largest disagreement at 17 uA, which moves the frequency by under 0.05%.
