* Behavioural ring for the settling run, fitted at the corner to the ring with
* every load of the top. Rising edges run p0 p1 p2 p3 n0 n1 n2 n3, an eighth of
* a period apart, as in the transistor ring.
.subckt ring_model vctrl p0 p1 p2 p3 n0 n1 n2 n3 fmid=696.875e6 vmid=0.8 slope=0 curve=0
+ phase0=0 vlow=0 vhigh=1.5 rise=3 fall=3

* PHASE
* The phase, in cycles, integrates the frequency on a 1 F capacitor. The source
* is held at zero through the operating point, because a current into a bare
* capacitor has no DC solution.
bphase 0 phase i = (time > 0) ? fmid * (1 + slope * (v(vctrl) - vmid) + curve * (v(vctrl) - vmid) ** 2) : 0
cphase phase 0 1
rphase phase 0 1e12

* RING NODES
* Each node is a limited sine of its own phase. rise and fall set the steepness
* of the two edges, blended where the sine turns so the waveform stays smooth.
bp0 p0 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0))))))
bp1 p1 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0 - 0.125))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0 - 0.125))))))
bp2 p2 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0 - 0.25))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0 - 0.25))))))
bp3 p3 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0 - 0.375))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0 - 0.375))))))
bn0 n0 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0 - 0.5))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0 - 0.5))))))
bn1 n1 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0 - 0.625))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0 - 0.625))))))
bn2 n2 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0 - 0.75))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0 - 0.75))))))
bn3 n3 0 v = vlow + (vhigh - vlow) * 0.5 * (1 + tanh(sin(2 * pi * (v(phase) + phase0 - 0.875))
+ * (0.5 * (rise + fall) + 0.5 * (rise - fall) * tanh(4 * cos(2 * pi * (v(phase) + phase0 - 0.875))))))
.ends ring_model
