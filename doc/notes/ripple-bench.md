# Ripple bench

The ripple bench (`benches/ripple.sp` with its post script `benches/ripple.py`) gives the supply_jitter figure, the peak-to-peak jitter of one output phase with 10 mV peak of 10 MHz ripple on vdd. It carries the bias, the regulator and the ring with every ring load of the loop top, as the vco bench does: an inv_2 on each phase followed by a second inv_2, and the eight output buffers into 100 fF each. vctrl sits on the loop filter with its preset off. A kit resistor of about 1 MOhm from a source stands in for the sampler's high-impedance output, so vctrl carries the ring's own kick-back as in lock, and the source only sets its level at the operating point.

## Supply

The board supply carries the ripple and reaches the vdd pin through 1 Ohm of package, pad and rail. The core's current drops about 0.15% of the ripple across it, so the source is set to 10.05 mV and the pin sees 10.03 to 10.04 mV. The post script measures the 10 MHz component at the pin and fails the run if it is under 10.0 mV.

## Operating point

Each corner searches for its own band and vctrl before the ripple run. The search runs are short transients without ripple at 50 steps a cycle, and each one also trims the start load:

- The band is the fastest one at or below 700 MHz with vctrl at 0.8 V, found by interpolating the period over the band code. A band within 0.1% of 700 MHz at 0.8 V is kept as it is.
- vctrl then rises by secant steps until the ring is within 0.1% of 700 MHz, and the run repeats until the regulator's load at the operating point is within 10 uA of the running load.
- A run that stops short of its seventh rising crossing is repeated twice as long, so `tcross_a` and `tcross_b` are listed in the bench's `may_fail`. The bench prints no jitter if the search fails within 14 runs.

The post script fails the run if the output frequency in the ripple run is more than 3% from 700 MHz.

## Start state

The ring is held in one phase with the start load of the vco bench. The open band plates need their own start level. At the operating point an open plate sits near ground, and once the ring runs it swings 0.91 of its node and charges up through its switch junction for microseconds. In 400 ns runs without ripple (tt, band 8, 0.8 V, runs `pa` and `nr` in `build/ripple/ex`, kit parsed without HSPICE compatibility) the plates' low peak rose from -0.67 V to -0.36 V, the frequency rose by 0.1% from 100 to 400 ns, and 100 ns windows read 2.8 to 5.7 ps peak-to-peak with no ripple at all. The deck now starts every open plate where its low peak is 0.1 V below ground, and closed plates at ground. Without ripple (tt, `build/ripple/ex4/n150`) the low peak then holds at -0.100 V, and the window from 30 ns reads 1.05 ps.

The ripple starts 30 degrees before its rising zero. Started at zero phase, the regulator's 10 MHz response took about 100 ns to reach steady state, and a window from 30 ns read 14.4 ps against 16.6 ps at the same ripple phase 100 ns later (tt, `build/ripple/ex4/r300`). Started at -30 degrees, the windows from 20 and 30 ns read within 0.12 ps of the windows 50 ns later, which fall at the same phase of the fit (`build/ripple/ex4/p30`). The operating point is solved with the source at its starting value.

## Measurement

The ripple run lasts 180 ns at 100 steps a cycle. The post script takes the rising crossings of out0 at half the pin's mean voltage over the last 150 ns, fits a straight line (the ideal clock at the mean period) and reports the peak-to-peak residual as `jitter_pp_ps`. It fails the run if fewer than 99 edges fall in the window or the ring crossings do not match them.

The window holds one and a half ripple periods. Over one whole period a line fit reads 0.92 to 1.14 of a sinusoid's peak-to-peak, depending on where the window starts, and 100 ns windows at tt read 13.3 to 17.3 ps from the same run (`build/ripple/ex4/r300`). Over one and a half periods the fit reads 1.00 to 1.05 of it, so the figure errs on the high side by at most 5%.

At 200 steps a cycle the bench gave 15.84 ps against 15.77 ps at 100 at tt (`build/ripple/step200`, schematic), and 24.56 ps against 24.49 ps at ss_cold (`build/ripple/step200_ss`), in 4.4 and 5.3 minutes. In runs started at zero phase, 100-ns windows from 0 to 50 ns differed by at most 0.39 ps between 100 and 400 steps a cycle and by at most 0.07 ps between 200 and 400 (`build/ripple/ex4`).

The bench also prints, for the reader:

| Figure | Meaning |
| --- | --- |
| f_mhz | mean output frequency in the window |
| vdd_ripple_mv, vreg_ripple_mv | 10 MHz component at the vdd pin and on vreg over the last ripple period, peak |
| rejection_db | ratio of the two |
| ring_jitter_pp_ps | the same measure on the p0 and n0 crossing of the ring |
| band, vctrl_v | operating point found by the search |
| search_runs, start_mismatch_ua | search runs used, and the last start-load error |
| run_minutes | wall time of the whole bench |

## Results

Schematic, `signoff sim signoff/skystrobe.toml ripple --corner CORNER`, run folders `build/ripple/final_CORNER`. Minutes are wall time, with the load average at 6 to 7 on the machine's 8 cores.

| Figure | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- |
| jitter_pp_ps | 15.77 | 24.49 | 9.86 | 25 or less |
| ring_jitter_pp_ps | 12.71 | 17.35 | 6.50 | |
| f_mhz | 701.76 | 701.91 | 700.77 | 679 to 721 |
| band, vctrl_v | 9, 0.831 V | 4, 0.873 V | 16, 0.800 V | |
| vdd_ripple_mv | 10.037 | 10.037 | 10.032 | 10.0 or more |
| vreg_ripple_mv | 0.2195 | 0.2839 | 0.1215 | |
| rejection_db | 33.2 | 31.0 | 38.3 | |
| run_minutes | 1.93 | 1.92 | 1.85 | |

The row is met at every corner, but at ss_cold by only 0.5 ps.

## Where the jitter comes from

Two runs at ss_cold split the ripple's paths (`build/ripple/splitA` and `splitB`, schematic, each with an ideal clean supply for one part, so neither is a bench):

| Ripple reaches | jitter_pp_ps | ring_jitter_pp_ps | vreg_ripple_mv |
| --- | --- | --- | --- |
| bias and regulator only | 16.43 | 16.39 | 0.275 |
| output buffers, inv_2 loads and band buffers only | 10.76 | 6.72 | 0.026 |
| everything (the bench) | 24.49 | 17.35 | 0.284 |

The regulator path alone gives 16.4 ps. The design review (finding R7) counted only this path, and a supply gain of 1.8 /V behind 30 dB of rejection gives 18 ps. At ss_cold the regulator carries about 1.3 mA, where it rejects 31 dB at 10 MHz. The loads on vdd add the rest. With the regulator clean, they still move the ring itself by 6.7 ps through the inv_2 inputs on every phase, the band switch gates and the 0.026 mV they put on vreg. The output buffer's driver runs from vdd, so its delay follows the full 10 mV. The two parts add largely in phase (16.4 and 10.8 ps give 24.5 ps). More margin would need more rejection at the ring's light load at ss_cold, or less vdd sensitivity in the output buffer and the ring's loads.

## After the buffer and bias changes

The output buffer's wider input stage (the note on output buffer delay matching) brought ss_cold to 23.12 ps (schematic, one `signoff sim` run at ss_cold). The redesigned bias reference then moved vreg at ss_cold to 1.4945 V, the search chose band 2 at 0.840 V in place of band 3 at 0.934 V, and the figure rose to 25.33 ps, over the limit (ring_jitter_pp_ps 19.27, rejection 31.3 dB). The regulator's MOS decoupling went from 250 to 330 pF (m = 330 to 440), which gave 25.18 ps at 290 pF and 24.60 ps at 330 pF at ss_cold (schematic). The ldo bench at ss_cold then read 42.6 dB at 10 MHz at the ring's load (was 42.0), 35.3 dB at 2 mA (was 34.1), a 34.5 mV droop (was 38.5) and the same start. The row is met at ss_cold by 0.4 ps. The CI run's figures are in the README.
