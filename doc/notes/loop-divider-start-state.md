# Loop: the divider's start state

At ff_hot the transistor run placed its first reference edge half a period off, and the DTC edge then stayed outside the window on 33 of 36 samples (build/main/loop-ff_hot, schematic). The ring was not at fault. Its edges in the first 30 ns of the transistor run lay within 40 ps of the fit run's, but the divider opened its first window at 8.27 ns against 18.31 ns in the fit run, seven ring periods earlier. Every later window was early by the same count, so the placement, which reads the windows of the fit run, aimed the reference at a window that was not there.

The divider's flops and the kit flops of the modulus register have several stable operating points, and ngspice's operating point picks one of them. The fit deck and the transistor deck differ in the filter and the logic, so their solutions can fall on different counts. At tt and ss_cold they happened to agree.

The fit run now writes every node inside the divider at its first time point, and the transistor run starts the divider from those values by `.ic`. In a three-cycle transistor run at ff_hot (build/main/place-ff_hot, schematic) the windows opened at 18.31, 36.97 and 55.62 ns, as in the fit run, and the sampled errors were +1.82%, +2.80% and -1.91% of the period from a start placed at +2%.
