# Reference spur bench

The `ref_spur` bench measures the ripple that the detector and the filter leave on `vctrl` in lock at 700 MHz, and the ring's gain at the same corner in the same ngspice run. The spur follows from narrow-band FM:

    spur_dbc = 20 log10(Kvco x Am / (2 x 50 MHz))

where Am is the 50 MHz Fourier amplitude of `vctrl` after its linear drift is removed.

## What the bench holds

Every block on `vctrl` and on the held nodes is the top's own schematic:

- the sampler, with the tap buffer it holds, enabled
- the StrongARM on the held nodes, its output into a kit flip-flop as the logic's input
- the helper, enabled
- the filter, with its preset low
- the edge flags, clocked by the raw reference and fed from `vreg`
- the ring on `vctrl`, running in its band from the regulator, with the divider, tap and dummy inverters and the eight output buffers into 100 fF each, as in the vco bench
- the bias block, which feeds the regulator and the helper

The sampler takes its 10 uA bias from a current source, as in the detector bench, because fed from the bias block the bench's operating point did not converge at ss_cold (see the note on the spur bench's operating point).

The taps are trapezoids with the ring's swing and edges, through 500 Ohm into the sampler's tap inverters, as in the detector bench. They run at exactly 14 times the reference, so the channel is integer and the phase does not walk. The DTC edge (`refd`) and the window come from pulse sources through kit buffers (a buf_4 and a buf_2), with the wire loads of the top. The raw reference pin is driven through 50 Ohm and leads `refd` by 1.9 ns, the DTC's delay at an integer channel.

The whole deck is parsed once, because one parse of this circuit costs about 36 s. Every later change is an `alter` of a source or a resistor.

## Order of the runs

| Step | Runs | What it sets |
| --- | --- | --- |
| band search at 0.8 V | 2 to 4 ring runs | the fastest band that is not faster than 700 MHz, as the logic keeps it |
| gain pair | 2 ring runs (more if the lock voltage falls outside) | Kvco from 25 mV either side of the lock estimate, and the lock voltage by interpolation |
| placement run | one reference cycle | the DTC edge at the charge zero, the window centred on the tap crossing |
| spur run | three reference periods | Am, the net charge a cycle, the drift |

A ring run holds `vctrl` through 1 kOhm and starts from the held ring with the start load of the vco bench, trimmed from run to run. Its frequency is timed from the third to the seventh rising crossing. The spur runs hold `vctrl` at the lock voltage through 10 MOhm instead. That resistor sets the operating point only, because it carries under 0.01 fC a cycle (the run prints it within the net charge).

## Lock placement

In lock the loop puts the DTC edge where a reference cycle delivers no net charge. The placement run measures the charge of one cycle (sampler and helper, 1 ns before the edge to 18 ns after it) and moves the edge by that charge over a detector gain of 0.027 fC/ps. It also moves the window so that its centre falls on the tap crossing. The spur run then measures the net charge of each of its periods, and it prints the mean (`net_charge_fc`) and the same charge as a time offset at that gain (`net_charge_ps`).

The first cycle after the operating point is sensitive to the start. A placement run made without the ring runs before it (so with an untrimmed start load) delivered 69 fC in that cycle at tt, against 0.10 fC with the ring runs first (build/spur/dbg/p1 against build/spur/t5, schematic, both with the sampler still fed from the bias block). The bench always runs the ring runs first, so its start load is trimmed when the placement run starts.

## Results

Schematic (transistors, junction areas and estimated wire loads), with a 20 ps maximum step in the spur runs. Run folders are build/spur/fin-CORNER. The minutes are wall time from `run_minutes`, on a machine that carried six to eight other simulations throughout.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| spur_dbc (dBc) | -77.8 | -73.5 | -71.8 |
| Kvco (MHz/V) | 214.9 | 184.7 | 207.7 |
| Am (uV) | 60.0 | 114.4 | 123.8 |
| band | 9 | 4 | 16 |
| lock voltage (V) | 0.857 | 0.919 | 0.818 |
| net charge a cycle (fC) | -0.043 | -0.319 | +0.642 |
| DTC edge from the tap crossing (ps) | -5.3 | -5.6 | +0.7 |
| ring runs | 5 | 6 | 5 |
| run time (min) | 5.0 | 7.1 | 4.2 |

The limit is -35 dBc at every corner, and every corner meets it by more than 35 dB.

The placement leaves a net charge of -0.32 fC a cycle at ss_cold and +0.64 fC at ff_hot (12 and 24 ps at 0.027 fC/ps), against -0.04 fC at tt. The charge of the spur run's cycles also drifts by up to 0.12 fC from one period to the next (+0.59, +0.64 and +0.72 fC at ff_hot), so the first cycle after the operating point is a rough guide to the later ones. At ff_hot the placement moved the edge 16 ps later and the charge rose, which a steady detector would not do. A longer placement run would place the edge better at the cost of 20 ns of simulation a cycle. Both residues are inside the detector's linear range, and their linear part is removed with the drift.

## Accuracy of Am

Am is a small residue, and it moved far more between runs than the limit's margin would suggest. At tt (schematic):

| Run | Change | Am (uV) | spur_dbc |
| --- | --- | --- | --- |
| build/spur/t5 | sampler fed from the bias block, 20 ps step | 3.5 | -102.3 |
| build/spur/step10 | as t5, 10 ps step | 16.2 | -89.0 |
| build/spur/fin-tt | sampler fed from a 10 uA source, 20 ps step | 60.0 | -77.8 |

The figure is therefore known only to within about 25 dB, and over these runs it lay between -102 and -72 dBc. That is still 36 dB or more under the limit. The 20 ps step was kept to hold the run time down, since the bench already takes 4 to 7 minutes a corner against an aim of 4. We did not time the 10 ps run.

## Not covered

- Kick-back from the sampler's tap inverters onto the ring is not in this bench, because the taps come from sources. It would reach the output as phase, not through `vctrl`.
- The ring runs last about eight periods from the held start, so their frequencies read up to 0.1% off as the regulator recovers. Both points of the gain pair start the same way, so the gain is affected much less.
- Random mismatch is not simulated.
