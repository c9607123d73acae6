# Divider: dynamic nodes at ff_hot and 450 MHz

The divider bench on the ring at ff_hot (schematic, before the keepers) counted 16 VCO cycles at 444 MHz in a division cycle whose modulus was 9. The same bench at band 46 with the divider's nodes saved showed q2 rising 3.6 ns after the clock2 edge that had set it low, with no clock2 edge in between. The earlier benches clocked the divider at 697 MHz and 1.1 GHz only, so its clock phases never lasted this long.

In the rising-edge TSPC flops, x is driven only downwards while the clock is high. In cell 2's state flop x was low at the edge. The flop's own output then fell and turned off x's only pull-down, and flag2 rose just after the same edge and joined x to the charged node of the series pair. Charge sharing and the leakage of the off clock pfet at 125 C lifted x past the threshold of the y stage, y fell, and q2 rose. Cell 2's clock stays high for two VCO periods, 4.5 ns at 444 MHz, and longer at the low bands of the band search.

Every rising-edge flop now has a keeper that holds x low while the clock is high and y is high. It is a stack of three nfets: minimum devices gated by y and by the clock, and a 0.42/4 um device gated by vdd that makes it weak, so y still falls first at the clock edge when x is high.

The first keeper put the 0.42/4 um device on y and added a pfet keeper on y. It fixed the count at ff_hot, but the 14 fF it hung on y slowed every flop, and at ss_cold the divider missed 5 of 10 counts at 1.1 GHz (divider bench, `build/window/div_ss`). The present keeper adds under 1 fF to y and to the clock, and the y keeper was dropped, because with x held firmly low y droops by leakage alone, over tens of nanoseconds.

An isolated toggle flop with 20 ns clock phases at ff_hot, which lost its state after 14 ns without a keeper, now changes only on its clock edges (a deck outside the project's benches). The divider bench then counted every cycle at every corner (`build/window/div_tt3`, `div_ss3` and `div_ff3`).
