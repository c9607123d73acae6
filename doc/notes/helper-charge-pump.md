# Helper charge pump bias and switching

The bias mirror was first a `pfet_01v8` diode of 4/1 um. At 10 uA the `ibias` pin sat at 0.56 V at tt (op point, schematic), far from the 1 V that the interface sets, because the long-channel threshold of that device is near 1 V. Even 40/1 um gave only 0.73 V. The diode and its copies are now `pfet_01v8_lvt` of 8/2 um, which puts the pin at 1.02 V at tt, 0.82 V at ss_cold and 1.22 V at ff_hot.

The first pump switched its source and sink at the drain. Each source drain swung to a rail while idle and shared its charge with `icp` at every edge, and the jump kicked the mirror gates. A 2 ns pulse at tt delivered 28 fC where 2 ns of the 9.5 uA static current gives 19 fC. The source and sink now run all the time and are steered either to `icp` or into a diode that sits near 0.75 V. Cross-coupled gates make each pair break before make. The same 2 ns pulse now gives 18 fC at 9.3 uA, and an 8 ns pulse gives 74 fC, 7.9 ns of that current. The idle leakage into `icp` is about 1 pA at tt and 5 pA at ff_hot.
