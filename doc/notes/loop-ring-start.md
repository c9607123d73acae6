# Loop presets: the ring's start state

The first preset runs of the two-run loop bench (oscillator alone, band 10 at 0.85 V, tt) still drifted after 400 ns. The frequency rose from 700.3 to 701.3 MHz between 50 and 375 ns while vreg had settled to within a microvolt by 200 ns.

A run that saved every node found the cause in the ring's open band plates. The ring is held just before n0 rises while the operating point is solved, so the n-side nodes sit near vreg and the p-side nodes near ground, and every open plate starts at ground through its switch. A p-side plate then swings from ground, where it belongs. An n-side plate swings 1.4 V below its node, clamps on its switch junction, and creeps back over microseconds (by 25 mV in 150 ns). Its junction capacitance moves with it, and so does the frequency.

The bench now starts every open plate at the level that the running ring leaves it, a fixed share of its node's start voltage less a millivolt or two, measured on band 0 in the first band run of each corner (0.912 at tt, 0.925 at ss_cold and 0.897 at ff_hot). The settled run at the channel then holds within 31 ppm between its last two 10 ns at every corner, and within 6 ppm at tt.

These runs were made without ngspice's HSPICE compatibility (see the note on it), and the ratios above with it.

The regulator showed a second, faster transient. Started from a guessed load it moved vreg by about 2 mV, which is 0.1% of frequency, and recovered over 150 ns. It now starts from its operating point with a steady sink equal to the ring's measured current. The fit run and the whole top start from a snapshot of a settled oscillator-alone run, so they carry neither transient.
