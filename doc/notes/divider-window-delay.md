# Divider: delay of the window edges

The window is retimed from p0 and n0, so each edge trails its ring edge by the kit inv_2 at the input, a flop and an output gate. The first version clocked two rising-edge flops through an inverter after each inv_2 and combined them in a NAND and an inverter. With the ring stood in for by kit inverters on 1.5 V loaded with 60 fF (edges of about 380 ps), the divider bench at tt gave 391 ps from the p0 crossing to the opening edge and 354 ps from the n0 crossing to the closing edge (schematic). A quarter period at 696.875 MHz is 359 ps, so the centre of the window sat near the p3 edge rather than the p2 edge.

The window flops now act on the falling inv_2 outputs and drive one NOR gate, which removes an inverter and a gate from each path. With the same stand-in the bench gave 339 ps and 331 ps at tt. The input inv_2 accounts for about 140 ps of this at tt, and its share follows the edge rate of the ring.

That stand-in reached only 0.9 V at 1.1 GHz at ss_cold, so the divider saw no clock there. The bench now drives ckp and ckn with trapezoids whose edges last a quarter period, through 1 kOhm, which keeps the stimulus the same at every corner. The divider bench then gives 313 ps (opening) and 308 ps (closing) at tt, 391 ps and 368 ps at ss_cold, and 255 ps and 260 ps at ff_hot (schematic). The window centre therefore trails the p2 edge by window_skew_ps, 310 ps at tt, and the sampler's tap must carry a matching delay, or the sampled edge lands close to the opening edge of the window.
