# Filter preset and the vmid source

The pump bench starts both filter nodes at 0.4 V and presets them for 200 ns. The switches tie `vctrl` to `vmid` within 0.4 mV at every corner, but `vmid` itself gives way. Its source in the bias block is a resistive divider of about 54 kOhm with 2 pF, so C1 (40 pF) pulls it from 0.79 V to 0.45 V at tt, and the pair then recovers with a time constant near 2.3 us.

In the pump bench (schematic) `vctrl` comes within 1 mV of the final `vmid` after 12.7 us at tt, 14.8 us at ss_cold and 10.7 us at ff_hot. This is inside the 20 us of the BIAS step. A return to BAND after loss of lock, with `vctrl` near an edge of its range, starts its first 256-cycle count (5.1 us) before `vctrl` has settled. A buffered `vmid`, or a longer preset before that count, would remove the error. The preset switches are not the limit (a few hundred ohms), so enlarging them would not help.
