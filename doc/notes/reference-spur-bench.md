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
- the bias block, which feeds the regulator, the sampler and the helper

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

The first cycle after the operating point is sensitive to the start. A placement run made without the ring runs before it (so with an untrimmed start load) delivered 69 fC in that cycle at tt, against 0.10 fC in the bench (build/spur/dbg/p1 against build/spur/t5, schematic). The bench always runs the ring runs first, so its start load is trimmed when the placement run starts.

## Results

Schematic (transistors, junction areas and estimated wire loads). The spur run uses a 20 ps maximum step.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| spur_dbc (dBc) | -102.3 | | |
| Kvco (MHz/V) | 219.6 | | |
| Am (uV) | 3.51 | | |
| band | 9 | | |
| lock voltage (V) | 0.857 | | |
| net charge a cycle (fC) | +0.147 | | |
| DTC edge after the tap crossing (ps) | +2.6 | | |
| ring runs | 5 | | |
| run time (min) | 6.4 | | |
| run folder | build/spur/t5 | | |

The limit is -35 dBc at every corner.
