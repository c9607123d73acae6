* Behavioural ring for the settling run, fitted at the corner to the ring with
* every load of the top. Rising edges run p0 p1 p2 p3 n0 n1 n2 n3, an eighth of
* a period apart, as in the transistor ring.
.subckt ring_model vctrl p0 p1 p2 p3 n0 n1 n2 n3 phase fmid=696.875e6 vmid=0.8 slope=0 curve=0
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

* Divider window for the settling run. It is high from the ckp rising edge plus
* open to the ckp falling edge plus close, while gate is at 1. Both edges are
* placed on the ring's phase, because a digital edge taken from a ring node
* lands on the next time point and would move by up to a step.
.subckt window_model phase gate win fmid=696.875e6 phase0=0 offset=0.875 open=130p close=180p
+ edge=120p vhigh=1.8

* WINDOW
* The phase term is the share of the ckp period since its rising edge. Each
* edge is a linear ramp of length edge, centred on its crossing. The gate
* changes only while the window is low.
bwin win 0 v = vhigh * v(gate) * min(1, max(0, ((v(phase) + phase0 - offset - floor(v(phase) + phase0 - offset)) - fmid * open) / (fmid * edge) + 0.5))
+ * min(1, max(0, (0.5 + fmid * close - (v(phase) + phase0 - offset - floor(v(phase) + phase0 - offset))) / (fmid * edge) + 0.5))
.ends window_model
