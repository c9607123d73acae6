# Block interfaces

Every analog block is one subcircuit in `spice/NAME.sp`, named as its file. The loop top `spice/pll_core.sp` only wires the blocks, places the dummy loads and the kit buffers that carry the logic's outputs. This note fixes the ports, the levels and the edge that each block acts on, so the blocks can be built and tested apart and still close the loop.

## Conventions

- Supplies are `vdd` (1.8 V, 1.71 to 1.89 V over corners), `vss` (0 V) and `vreg` (about 1.5 V from the regulator). Only the ring and the input stage of the output buffers run from `vreg`.
- Logic inputs swing 0 to `vdd` and come from kit buffers (`sky130_fd_sc_hd__buf_2` on `vdd`). Buses are plain ports, least significant bit first (`b0` to `b5`, `c0` to `c6`, `m0` to `m2`).
- Devices are the kit's (`sky130_fd_pr__*`, sizes in um as the kit's ngspice scale expects) with `ad as pd ps`. Kit standard cells are used by name. A subcircuit file holds no `.include`, `.lib`, `.param` of corners or `.temp`.
- Wire loads are estimated and placed as capacitors named `cw*`, beside the node they load.
- Bias currents are sunk by the `bias` block. A block that takes `ibias` ties that port to its own diode-connected PMOS to `vdd` and mirrors from there. The pin sits near 1 V.

## Ports

| Block | Ports | Behaviour |
| --- | --- | --- |
| bias | vdd vss en ib_ldo ib_dtc ib_smp ib_cp vref vmid | with `en` high, sinks 10 uA nominal from each `ib_*` pin, `vref` 0.75 V filtered, `vmid` 0.80 V |
| ldo | vdd vss vref en ibias vreg | `vreg` = 2 x `vref`, up to 4 mA, with its own decoupling |
| ring | vreg vss vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 | frequency rises with `vctrl` and falls with the band code; rising edges in the order p0 p1 p2 p3 n0 n1 n2 n3, an eighth of a period apart |
| outbuf | vdd vreg vss in out | one per ring node, drives 100 fF at `vdd` levels |
| divider | vdd vss ckp ckn m0 m1 m2 out win | divides by 8 + m, counting `ckn` rising edges; once per division cycle `win` rises on a `ckp` rising edge and falls on the next `ckp` falling edge |
| dtc | vdd vss ref c0 c1 c2 c3 c4 c5 c6 ibias out | `out` rises t0 + code x LSB after `ref` rises, and falls soon after `ref` falls |
| sampler | vdd vss tap_p tap_n smp win en ibias iout held_p held_n hit | holds `tap_p - tap_n` on the rising edge of `smp`, then drives `iout` for a fixed pulse if `win` was high at that edge; `hit` is high from shortly after such an edge until the next `smp` edge |
| strongarm | vdd vss clk inp inn out | decides shortly after `clk` rises, `out` high when `inp > inn`, held until the next decision |
| helper | vdd vss refd win en ibias icp | pumps 10 uA while the `refd` edge is outside the window, silent inside it |
| filter | vdd vss vctrl preset vmid | series R and C1 with C2 across, from `vctrl` to `vss`; `preset` high ties `vctrl` to `vmid` |
| vflags | vdd vss clk vctrl vreg edge_lo edge_hi | on each rising `clk` edge, `edge_lo` goes high if `vctrl` is below 0.45 V and `edge_hi` if it is above 1.15 V, held until the next rising edge; thresholds from its own three-resistor divider on `vreg`, 3 to 4 uA |

The loop top adds four outputs after `out7`, each through a `sky130_fd_sc_hd__buf_2` on vdd:

| Port | Source | Use in the logic |
| --- | --- | --- |
| div_logic | divider `out` | clock of the band-search counter |
| edge_lo | vflags `edge_lo` | VCTRL_EDGE, vctrl below 0.45 V |
| edge_hi | vflags `edge_hi` | VCTRL_EDGE, vctrl above 1.15 V |
| hit_logic | sampler `hit` | the DTC edge fell inside the window |

## The loop at the typical corner

The loop runs on the 50 MHz reference. The channel 13.9375 gives 696.875 MHz, a VCO period of 1435 ps and a residue period of 16 reference cycles.

| Connection | Choice |
| --- | --- |
| divider clock | ring nodes n3 (`ckp`) and p3 (`ckn`) |
| sampled tap | ring nodes p2 and n2, whose rising crossing lies near the centre of the window |
| dummies | one `sky130_fd_sc_hd__inv_2` on vdd at each of p0 n0 p1 n1, the same input as the divider clock and the sampler tap |
| sampling clock | DTC `out` to sampler `smp`, comparator `clk` and helper `refd` |
| pump outputs | sampler `iout` and helper `icp` on `vctrl` |
| edge flags | vflags `clk` on the `ref` pin, `vctrl` beside the filter, `vreg` as its reference |

The window opens on an n3 rising edge and closes on the next n3 falling edge (the p3 rising edge), so it is about half a period wide. n3 rises an eighth of a period before p0, and the window trails its ring edges by the divider's input inv_2 and one gate (100 to 270 ps over corners and frequency), so its centre lies close to the p2 rising edge that the loop samples. The divider bench prints the worst offset at 450 and 700 MHz on every corner.

For the models, the window opens 3 eighths of a period before the sampled edge (`win_open_eighths` = -3) and closes 1 eighth after it (`win_close_eighths` = 1), each edge delayed as the divider bench measures.

### Polarity

When the DTC edge comes before the p2 rising crossing, the VCO is late. The held difference `held_p - held_n` is then negative, the sampler sources current into `vctrl`, the ring speeds up, and the comparator gives 0. A late DTC edge gives the opposite signs. The helper pumps up (sources) from a DTC edge that comes before the window opens until the window opens, and pumps down from the window closing until a DTC edge that comes after it.

### Timing of the logic

Every register of the logic changes on the falling reference edge. At the falling edge after sample k, the logic reads the comparator's sign for sample k, and launches the DTC code for reference edge k + 1 and the modulus of the division cycle that ends at window k + 2. The divider latches the modulus on its own output edge, so a modulus present at window k + 1 sets the length from window k + 1 to window k + 2. The DTC code settles while the reference is low, because the DTC ramp is held at its start voltage until the rising edge.

| Quantity | Value at typical |
| --- | --- |
| DTC delay | t0 + (1 - r) x T_vco, t0 3.7 ns on the drawn DTC (extracted), 1.30 ns on its schematic |
| DTC range and step | 4.12 ns over 128 codes, about 32 ps (extracted); 3.65 ns, about 28.7 ps on the schematic |
| Gain word K | the reference period in DTC steps, about 620 (extracted), about 696 on the schematic |
| Window | a half VCO period, 717 ps at 696.9 MHz |
| Sampler | Gm 50 to 100 uA/V, pulse 200 to 500 ps, linear over at least 0.06 of a period |
| Filter | R 24 kOhm, C1 40 pF, C2 1 pF |
| Helper pump | 10 uA |

The DTC is delivered as its drawn layout. Its figures are from the `dtc` bench at tt, on the extracted layout in build/layout2/shield4_tt (note on the DTC's linearity on its extracted layout) and on the schematic without wire loads in build/layout/sch-tt (note on the DTC layout). The loop's benches still simulate the schematic (`signoff/pending`).
