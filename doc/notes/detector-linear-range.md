# Detector linear range at the slow and fast corners

The sampler holds the tap's ramp against a matched ramp started by `smp`, and a degenerated folded transconductor turns the held difference into a current. A switch pair steers that current from `o2` into `vctrl` for a fixed pulse, and a second pair steers it into a dummy node the rest of the time.

The reworked sampler that preceded this one gave a linear range of 12.0% of the 696.875 MHz period at tt but only 3.0% at ss_cold and 4.5% at ff_hot (bench `detector`, build/detector/rework-tt, rework-ss_cold and rework-ff_hot, schematic). Its held difference was straight over the whole sweep at ss_cold, so the fault was in the output stage. A waveform run at ss_cold (build/detector/lab/ss1, schematic) showed why:

- the fold opened about 1 ns before the pulse, and the whole transconductor current then flowed through a dummy switch of 0.42/0.35 um, about 25 kOhm at ss_cold
- the follower sensed `o2` and had a 10 uA tail, so it ran out of current and `o2` sat anywhere from 0.61 to 0.99 V before the pulse
- the pulse then moved `o2` to `vctrl` through a weak switch whose resistance differs for sourced and sunk current, which bent the charge per volt from 14 to 36 fC/V across the sweep

We changed the output stage as follows:

- Both pairs are lvt NMOS of 2/0.15 um and lvt PMOS of 3/0.35 um, because at ss_cold a regular NMOS is off above `vctrl` = 0.9 V and a regular PMOS below 1.1 V.
- The follower is a unity-gain buffer of `vctrl` onto `dum` with a 30 uA tail. `o2` then sees the same voltage through the same kind of switch on both sides of the steering, and the switch resistance drops out of the delivered charge.
- The pairs are driven make-before-break (output pair on before the dummy pair opens, and the reverse at the end), so `o2` never floats.
- The fold opens from its own ramp about 0.13 ns ahead of the pulse instead of from a chain of delay cells.

A first version with the held ramps at 52 uA per source and a later hold left the held nodes near 0.93 V at ss_cold, and late offsets above 3% clipped because the transconductor pair and the ramp sources ran out of headroom (build/detector/lab/v7_ss_cold, schematic). The ramp sources are now 39 uA and the hold ramp 70 uA, which keeps the held common mode near 1.14 V at ss_cold (build/detector/lab/C_ss, schematic).

## Results

Bench `detector`, schematic, runs build/detector/fin3-tt, fin3-ss_cold and fin3-ff_hot. The range is the widest span around the charge zero, equal on both sides, where every cycle stays within 10% of the fit.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| linear range, 696.875 MHz, window centred (% of period) | 11.6 | 10.4 | 10.6 |
| linear range, window an eighth early (%) | 8.5 | 7.3 | 7.6 |
| linear range, window an eighth late (%) | 8.5 | 7.3 | 7.6 |
| linear range, 450 MHz (% of 2.222 ns) | 9.0 | 9.5 | 8.7 |
| sign errors, all sweeps | 0 | 0 | 0 |

The displaced-window sweeps step by 3% of the period, so their range is found on that grid. With the window displaced, the charge per cycle and the gain change by less than 5%.
