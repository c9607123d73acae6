# Divider: window centred on the sampled edge

## What failed

The window was retimed from p0 and n0, each through the input inv_2, a flop and a gate, and the sampler took p2. The divider bench on trapezoid clocks gave 313, 391 and 255 ps from ring edge to window edge at tt, ss_cold and ff_hot (schematic), while a quarter period at 696.9 MHz is 359 ps. The window's centre therefore lay near p3 or n0 rather than p2. At ss_cold the sampled edge fell outside the window at zero error, and the first loop bench could not align its start there.

## Cause

In eighths of a period, a window that opens at ring phase X plus a delay d and closes at X + 4 + d has its centre S - X - 2 - d/(T/8) eighths ahead of the sampled phase S. With S - X = 2 the offset is the whole delay, which spans 0.9 to 2.2 eighths over corners and 450 to 700 MHz. No choice of S - X alone fits a spread of 1.3 eighths into the allowed one eighth either side, because a delay fixed in time grows 1.55 times in eighths from 450 to 700 MHz and 1.5 times from ff_hot to ss_cold.

## Fix

The fix has two parts:

- The flop leaves the window path. A flop clocked by ckn arms the window half a period before it opens, and the window is ckp high while armed, formed by one NOR gate on the ckp inv_2 output. Both window edges come from the same ring node through the inv_2 and the gate, so d falls to 100 to 270 ps, and it is mostly the inv_2, whose delay on the slow ring edges partly scales with the period.
- The divider runs an eighth ahead of p0, on n3 (ckp) and p3 (ckn), and the sampler keeps p2 and n2. With S - X = 3, the centre is 1 - d/(T/8) eighths ahead. The mean of the two delays spans 0.5 eighths (ff_hot, 444 MHz) to 1.1 eighths (ss_cold, 711 MHz), so the centre stays within half an eighth of the sampled edge.

The counter and the arming flop take the same inputs as the old opening flop, now on ckn, so the modulus contract and the count are unchanged. The arming flop has half a period to settle before the opening edge, 455 ps at 1.1 GHz, and the count at 1.1 GHz holds at ss_cold.

The inv_2 dummies moved to p0, n0, p1 and n1, so every ring node still sees exactly one inv_2 input.

## Results

The divider bench drives the divider from the real regulator and ring, with every ring load of the top and the sampler's and helper's input cells on `win`, at the bands that come nearest to 700 and 450 MHz with vctrl at 0.8 V. The offset is the window's centre at the sampler's `win` input less the p2 rising crossing, as a share of the period, positive when the window is late. The delays run from the n3 rising (opening) and falling (closing) crossings to the window edges. Every figure is from the schematic.

| Corner | f (MHz) | open delay (ps) | close delay (ps) | mean offset (%) | folder |
| --- | --- | --- | --- | --- | --- |
| tt | 694.7 | 130 | 184 | -1.55 | `build/window/div_tt3` |
| tt | 446.8 | 148 | 215 | -4.37 | `build/window/div_tt3` |
| ss_cold | 710.9 | 175 | 223 | +1.67 | `build/window/div_ss3` |
| ss_cold | 451.7 | 205 | 265 | -1.85 | `build/window/div_ss3` |
| ff_hot | 688.2 | 99 | 163 | -3.47 | `build/window/div_ff3` |
| ff_hot | 444.0 | 107 | 183 | -6.06 | `build/window/div_ff3` |

The worst single window was 6.07% early (ff_hot, 444 MHz) and the latest was 1.69% late (ss_cold, 711 MHz), against an eighth of a period (12.5%). The margin is 6.4% of a period at the early end and 10.8% at the late end. The window is wider than half a period by the difference of its two delays (50 to 75 ps), because the closing edge comes through the inv_2's slower rising output.

The count matched 8 + m in every division cycle, on the ring at both frequencies and at 1.1 GHz on trapezoids, at every corner. For the speed margin, a deck outside the project's benches ran the divider alone on the same trapezoids at ss_cold, and it counted every cycle at 1.3 and 1.5 GHz as well.
