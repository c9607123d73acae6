# Logic: LMS signs from outside the window

The first logic bench runs (`tests/logic/tb_logic.sv` in Verilator, nominal parameter set) updated K on every sample taken with the sampler on. With the window of the nominal set, which opens only 46 ps before the sampled edge, ACQUIRE with K 30% low at 13 + 1/64 timed out eight times and K ended at 565 instead of 690. With the window moved to centre on the sampled edge, the same run with K 30% high drove K up to 1100 to 1280 and never locked.

The cause is the comparator's sign outside the window. The tap ramp only starts inside the window, so a DTC edge outside it leaves the held difference of the earliest edge, and the comparator reads early on both sides. Every residue wrap with K far off moves the edge out of the window, and those cycles pushed K the wrong way.

K now moves only on samples whose DTC edge fell inside the window (`hit`). A sweep of the starting K from 0.66 to 0.73 and from 1.26 to 1.36 of the DTC's own value then locked with K within 1% on both window positions.
