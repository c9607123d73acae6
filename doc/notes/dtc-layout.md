# DTC layout

The DTC is drawn by `layout/dtc.tcl`, a Magic script that places the kit's device generators and wires them with painted rectangles. `make layout` writes `build/layout/dtc.gds`, and `layout/plot_layout.py` draws `doc/plots/dtc_layout.png` from it. The cell measured 37,077 um² as LVS gives it in its first form. The shields and riser changes of the note on the DTC's linearity on its extracted layout took it to 44,612 um², and that is the layout committed. Every form was clean in the kit's KLayout deck and in Magic's full rules, and LVS matched the schematic. The figures of the CI run are in the README.

The extracted layout does not yet hold `dtc_range` at ss_cold. The comparator and the reference-edge gates are slower with the real wiring, and the latest code's out edge comes after ref falls. The section on extraction gives the runs.

![DTC layout](../plots/dtc_layout.png)

## Floorplan

The block is three tiers stacked from the bottom up:

- The logic tier holds the threshold capacitor and resistors, the reference edge, the output and steering gates, the comparator and, at the right end, the ramp switches and the 22.4 x 22.4 um MIM capacitor.
- The DAC tier holds, bit by bit, the cascode, the switch into the load, the dump switch and the code inverter, then the ramp and threshold cascodes and the four load resistors.
- The matched array holds every lvt unit cell on `ibias` in 26 rows of 25.

Every tier has pfets above a metal2 channel and nfets, resistors and capacitors below it, with an n-tap strip along its top edge and a p-tap strip along its bottom edge. Every transistor is one or more nf=1 columns from the generator, stacked on shared poly contacts. Source and drain lines run in metal1 straight into the channel. The gates of a device are joined by a local-interconnect strap on its far side and reach the channel in metal3. In each channel `vss` takes the lowest track and `vdd` the highest, so an inverter's pfet can sit straight above its nfet. The other nets are packed into tracks from the left. Nets that pass between tiers, and every port, run on metal3 risers along the left edge, and the ports are labelled on those risers at the bottom edge.

Devices sit against their tie strip, so every diffusion is within 15 um of a tie. In the logic tier the nfets sit against the channel instead, which keeps the comparator's nodes short, and a second p-tie strip runs along the channel in local interconnect under the metal1 wires.

The ramp node stays inside the right end of the logic tier, between the MIM capacitor, the hold and ramp switches and the comparator's input. The code lines exist only in the DAC tier and on the risers at the far left, so no code line runs beside the ramp. The extracted netlist has no coupling capacitor between `ramp` and any `c` or `cb` net. The bottom plate of the MIM capacitor is on `vss` and lies under the whole top plate.

## Matching

The 529 unit cells (ibias 10, rs 90, ds0 to ds6 3 to 192, qs 18, cs 30) fill a 23 x 23 core. The centre cell is the odd unit of `ds0`. The other 528 form pairs that are point-symmetric in row and column index, and the pairs are dealt out row by row to whichever net lags furthest behind its share, so every net is spread over the whole core. A ring of dummy units surrounds the core, with one extra dummy row so that the 26 rows pair up over 13 channels. The lower row of each pair is offset by a quarter pitch, which interleaves the two rows' source and drain lines over their shared channel. Dummies have gate, source and drain on `vdd`.

The rows are not evenly spaced, because each channel lies between two rows and the channels differ by a few tracks where a small net is absent. Index symmetry is therefore not quite geometric symmetry. Measured from the placed units, the centroids of `ds3` to `ds6`, `rs` and `cs` lie within 0.10 um of the core's centroid, `qs` and `ibias` within 0.27 um, and `ds0`, `ds1` and `ds2` within 0.34 um in x and 0.93 um in y, against a core whose unit centres span 57 x 131 um. Pairing each lower row with the mirrored upper row, with the same track count in every array channel, would remove most of that. It has not been drawn.

## Extraction against the schematic

The schematic lost its estimated wire loads (the `cw` capacitors), and its devices keep their sizes. Every device has its own diffusion of 0.29 um beyond the gate, as the schematic's junction areas assume. The extracted netlist (capacitance only) holds 4.59 pF of wiring capacitance. The nets that matter most carry far more than was estimated:

| Net | Estimated (fF) | Extracted (fF) | Where it runs |
| --- | --- | --- | --- |
| ramp | 5 | 56 | MIM tab, switches and comparator input |
| o1, o2 | none | 12, 11 | comparator input pair drains |
| o3, o5 | 1, 1 | 8, 8 | comparator mirror and third stage |
| gon | 2 | 14 | ramp switch gate |
| rb | 3 | 24 | hold switch gate |
| vth | 3 | 92 | threshold chain, capacitor and a riser to the DAC tier |
| dac | 10 | 157 | load resistors, 127 switch sources and a riser |
| rx | 2 | 123 | ramp cascode drain, riser to the logic tier |
| cs | 2 | 238 | array to comparator tail, the full height of the block |
| ibias | 20 | 657 | 23 gate straps and 13 channels of the array |

### Whole run of the first layout

One whole `signoff run signoff/dtc.toml -j 2` ran on the first layout (commit ebcdf79, build/signoff/dtc, extracted, 4.70 pF of wiring) and gave SIGNOFF FAIL, with `dtc_range` failed at ss_cold. In that layout every nfet of the logic tier sat against the outer tie strip, below the 25 um MIM capacitor, so the comparator's nodes carried 18 to 24 fF. DRC, LVS, extraction and the lock passed.

| Figure | Schematic, tt | Extracted, tt | Extracted, ss_cold | Extracted, ff_hot |
| --- | --- | --- | --- | --- |
| range_ns | 3.652 | 4.232 | none | 3.484 |
| lsb_ps | 28.75 | 33.33 | none | 27.44 |
| inl_lsb | 0.173 | 2.214 | none | 1.746 |
| t0_ns | 1.301 | 3.636 | 5.055 | 2.747 |
| power_uw | 1084 | 1117 | none | 1956 |
| bench minutes | about 6 | 50.2 | 51.9 | 36.6 |

The schematic column is build/layout/sch-tt (schematic without wire loads). At ss_cold the out edges of the high codes came 9.14 to 10.24 ns after ref rose, after ref falls at 9.9 ns, so the deck printed no figures and `dtc_range` failed. At tt the range grew by 16%, more than the 6% that the 61 fF on the ramp node explains. The line bows by 2.2 LSB at mid-scale, and the steps alternate: each step that sets bit 0 is 49 to 61 ps and each step that clears it 0 to 12 ps, against 33 ps on average. Neither effect was traced.

### Where the delay went

Short runs of the first three reference edges at tt and code 0 (build/layout/diag) split the extra delay. `gon` rose 0.74 ns later than in the schematic, from the reference-edge gates' wiring. The ramp then crossed `vth` on time, and out followed 2.37 ns after the crossing, against 0.81 ns in the schematic. Removing every wiring capacitor of `cs` from the extracted netlist gained only 0.19 ns (diag/A). Removing those of the comparator's nodes (`o1`, `o2`, `o3`, `o5`, `p4`, `cmpb`, `cmp`) brought the crossing-to-out delay back to 0.94 ns (diag/B).

### Attempts on ss_cold

Every attempt was judged by the delay of code 127 at ss_cold from a short run with all code bits held high (third edge), the worst case of the bench, against 9.0 ns.

| Attempt | Layout | Code 127 at ss_cold (ns) | Run |
| --- | --- | --- | --- |
| First layout | logic nfets against the outer tie | 10.25 | diag/E2 |
| 1 | `cs` riser spaced 3.6 um from its neighbours | not run: `cs` kept 242 fF, because its load is the array channels | extraction only |
| 2 | logic nfets against the channel with a second tie strip, capacitor and resistors moved to the left of the comparator | 9.12 | diag/C2 |
| 3 | as 2, with the reference-edge and steering gates beside the ramp switches | 9.12 | diag/D2 |

The second attempt moved the first out edge 0.90 ns earlier at tt (diag/C). Merged with the shields of the note on the DTC's linearity, it raised the INL at tt to 1.88% (layout2 at its first shield change with this attempt, extracted, dtc bench), so the committed layout keeps the first placement with the shields and leaves attempts 2 and 3 out.

A ramp capacitor of 0.8 pF (20 x 20 um) in place of 1.0 pF was tried in the schematic and the layout together, because it shortens the range at every corner:

| Layout | Corner | Range (ns) | INL (%) | Latest out edge (ns) |
| --- | --- | --- | --- | --- |
| attempt 2 with the first shields, 0.8 pF | ss_cold | 4.359 | 2.50 | 8.29 |
| attempt 2 with the first shields, 0.8 pF | ff_hot | 2.819 | | |
| committed layout, 0.8 pF | ss_cold | none printed | | 9.08 |
| committed layout, 0.8 pF | tt | 3.445 | 0.76 | 6.89 |

The committed layout still missed the 9.0 ns bound at ss_cold by 0.08 ns. In the schematic, 0.8 pF left the loop model at tt with a fractional spur of -34.2 dBc and one cold start of six that lost lock (model bench at tt with the schematic DTC at 0.8 pF), so the capacitor stays at 1.0 pF. The last nanosecond at ss_cold needs a faster comparator, which is a change to the circuit.

## DRC and LVS issues met and fixed

- LVS kept the dummy units as an extra lvt device, because their gates sat on the `ibias` strap while source and drain were on `vdd`. The strap now covers the core units only, and each dummy ties its gate to its own source.
- KLayout and Magic flagged metal3 within 1.2 um of the MIM bottom plate and within 1.34 um of the capacitor (capm.2b_a, capm.11, met3.3d). Both came from the top-plate via and from the gate wire of the hold switch beside the capacitor. The top-plate tab now runs 1.5 um past the bottom plate before its via, and the capacitor keeps 1.5 um of clear space on its left.
- Port risers that met a single track were shorter than metal3's minimum area (m3.6). Port risers now run down to the bottom edge, and every riser is at least 1 um long.
- Magic reported nfet diffusion more than 15 um from a substrate tie (LU.2). Columns of 16 switch devices were 16 um tall, and every item was aligned with the channel, so short devices under the 17 um load resistors sat far from the p-tap strip. Columns now stop at eight devices, and every item sits against a tie strip.
- The first version of the channel-side tie strip reused the tier's left edge as a loop variable, so the n-well band started at the last device and 17 pfets lost their well tie (nwell.4, LVS). It also left 0.26 um between tie segments (difftap.3). The variable was renamed and the segments end 0.3 um short of the next device.

## Planted fault

`tests/faults/dtc_cap_layout.patch` draws the ramp capacitor 22.4 x 11.2 um. The configuration's `fault_dtc_cap_layout` builds it with `make layout` and expects LVS to fail. On a patched clone, `signoff extract` reported `xcr is cap_mim_m3_1 area=501.76 in the schematic and area=250.88 in the layout`, and the faults check passed on the present layout (build/layout/check-v2) and on the first one (build/signoff/dtc).
