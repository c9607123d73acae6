# Logic: LMS signs from outside the window

The first logic bench runs (`tests/logic/tb_logic.sv` in Verilator) updated K on every sample taken with the sampler on. With the sampler model of that time, whose comparator read early for every DTC edge outside the window, and with the window centred on the sampled edge, ACQUIRE with K 30% high at 13 + 1/64 drove K up to 1100 to 1280 and never locked. Every residue wrap with K far off moves the DTC edge out of the window, and those cycles pushed K the wrong way.

K now moves only on samples whose DTC edge fell inside the window (`hit`). A sweep of the starting K from 0.66 to 0.73 and from 1.26 to 1.36 of the DTC's own value then locked with K within 1%, with the first divider's window and with the centred one.

Later runs of the detector deck showed that an edge outside the window keeps the side of its error up to at least 617 ps, and the sampler model was changed back to that. We keep the gate, because the side is right only within about half a period and a cycle with no ring edge in a window reads early whatever the error. All ten bench cases pass with the later model as well.
