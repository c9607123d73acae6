# Counting VCO edges between DTC edges

The lock check counts the VCO edges between consecutive DTC edges and compares the count with the modulus issued. We first counted the rising crossings of the sampled tap (p2 against n2) in each interval from one DTC edge to the next. In lock the DTC edge sits on that crossing, so with a sampled error of ±1% of a period the crossing fell on either side of the DTC edge from cycle to cycle. The synthetic lock case of the measurement tests (channel 13.9375, 696.875 MHz, uniform error of ±1% of a period, fixed seed) then reported 18 of 32 counts one off, for a loop that was locked.

The count now uses the tap crossings moved by half a VCO period, which is where the opposite ring phase crosses. The DTC edge is then half a period away from any counted edge when locked, and the count changes only when the DTC edge moves by more than half a period, as it does when the code lags the modulus by one cycle. The same test passes with no count missed, and a DTC edge moved by a whole period still gives two missed counts with a clean sampled error.
