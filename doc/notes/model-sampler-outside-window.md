# Model: comparator sign outside the window

The first sampler model held the end of its curve on the side of the error when a DTC edge fell outside the window (late when the last window had closed with no DTC edge inside it). With the nominal set's DTC scaled to the slow and fast corners' step and code-0 delay (35.71 ps and 1.889 ns, 23.37 ps and 1.031 ns), K starting at 714, and the window of the first divider (opening 46 ps before the sampled edge at tt), the Verilated loop at 13 + 63/64 (slow) and 13 + 1/64 (fast) timed out in ACQUIRE again and again and never locked.

We first read the detector bench's cycles with the window held low, which all gave sign 0, as a comparator that reads early on either side, and changed the model to that. Two runs of the detector deck at tt with the DTC edge swept beyond the bench's window (plus and minus 359 ps) showed otherwise:

| DTC edge against the ring edge | Held difference | Sign | Charge |
| --- | --- | --- | --- |
| -617 ps to -445 ps (early, outside) | -243.5 mV | 0 | 0.29 to 0.51 fC |
| 359 ps to 617 ps (late, outside) | +343 to +551 mV | 1 | -0.25 to -0.28 fC |

The tap ramp starts at a ring edge inside the window and runs on until the hold, so an edge outside the window keeps the side of its error, and only a cycle with no ring edge in any window reads early. The model is back to the side rule.

The time-outs came from the narrow early side of the first window. With the window centred (divider clocked from n3 and p3, opening 3 eighths of a period before the sampled edge plus 182.1 ps at tt), the same four starts lock and hold with the side rule, with K at 562.0, 561.0, 853.6 and 856.9 against 560.1 and 855.8.
