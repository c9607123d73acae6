# Model: comparator sign outside the window

The first sampler model held the end of its curve on the side of the error when a DTC edge fell outside the window (late when the last window had closed with no DTC edge inside it). With the nominal set's DTC scaled to the slow and fast corners' step and code-0 delay (35.71 ps and 1.889 ns, 23.37 ps and 1.031 ns) and K starting at 714, the Verilated loop at 13 + 63/64 (slow) and 13 + 1/64 (fast) timed out in ACQUIRE a hundred times over and never locked. The gain LMS takes every sign while the sampler is on, and the side chosen for the edges outside the window steered K the wrong way (709.6 against 856 at the fast case).

In the transistor sampler the tap ramp starts only inside the window, and the detector bench's cycles with the window low all gave sign 0 (held -80 to -4 mV at tt). The model now holds the curve's earliest value outside the window, so the comparator reads early on either side. The same four starts now lock and hold, with K at 561.9, 561.2, 853.6 and 857.0.
