# Helper dead zone at the window edges

The first helper took its reset and clock edges straight from `refd` and `win`. A sweep of the `refd` edge across the window, on the helper alone at tt (schematic), showed no charge for about 0.2 ns outside each edge of the window: a 0.3 ns early edge gave 2.0 fC instead of 2.8 fC, and a 0.2 ns early or 0.16 ns late edge gave nothing. The cause is the narrowest pulse that the flip-flop, the break-before-make switch drivers and the switch gates pass, which is about 0.2 ns, so a short error outside the window never reached `icp`.

We now delay `win` into the up register's reset and `refd` into the late and seen registers by one `clkdlybuf4s25_1` (about 0.18 ns). This moves both pump boundaries onto the window's edges. The same sweep at tt, ss_cold and ff_hot now gives charge from the opening edge outward and from 0.75 to 0.8 ns (the buffered window closes at 0.74 ns) outward, with no charge anywhere inside. Beyond the edges the pulse carries a fixed extra 0.1 to 0.2 ns, which only helps acquisition.

A plain pair of registers (up clocked by `refd` and held in reset by `win`, down clocked by the window's falling edge and held in reset by `refd`) was not used. On a late edge it would set the up register as well and pump up for a whole reference cycle. The late flag therefore holds the up register in reset until well past its removal time after `refd`.
