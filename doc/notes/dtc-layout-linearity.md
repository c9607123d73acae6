# DTC linearity on the extracted layout

The drawn DTC is simulated from the project's own extraction. `make layout` writes the GDS, and `layout/extract.tcl` then has Magic extract capacitance only, flat, with the ports in the schematic's order. `layout/merge.py` merges the parallel unit transistors of equal model, size and nets into one instance with `m`, and gives each unit an equal share of the group's summed junction areas, so every net keeps its total junction area. Magic's own `ext2spice merge` is not used, because it writes the areas of a merged device in a way that ngspice multiplies by `m` again, which put junctions of microfarad size on some nets. The merged netlist is `build/layout/dtc.spice`, and the DTC configuration signs off on it. Its lvs and pex checks pass.

With the old flat netlist of 1,113 separate transistors a corner of the dtc bench took about 45 minutes. On the merged one it takes 4.4 minutes at tt on the old layout (run build/layout2/base_tt), and its figures agree with the flat netlist's to 4 ps of range.

## Results

Every figure below is from the dtc bench on the merged extraction, run one corner at a time on a machine loaded by other runs. At ss_cold, t0 is the code-0 delay read from the delay table.

| Layout | Corner | Range (ns) | INL (LSB) | INL (% of range) | t0 (ns) | Minutes | Run folder |
|---|---|---|---|---|---|---|---|
| before this work | tt | 4.228 | 2.21 | 1.74 | 3.55 | 4.4 | build/layout2/base_tt |
| before this work | ss_cold | none | none | none | 4.95 | 4.2 | build/layout2/base_ss_cold |
| vth and dac shielded, rx shortened | tt | 4.163 | 1.78 | 1.40 | 3.75 | 5.6 | build/layout2/shield1_tt |
| cs and qs also shielded | tt | 4.178 | 1.42 | 1.11 | 3.77 | 3.9 | build/layout2/shield2_tt |
| cs and qs also shielded | ff_hot | 3.389 | 1.17 | 0.92 | 2.83 | 3.8 | build/layout2/shield2_ff_hot |
| cs and qs also shielded | ss_cold | none | none | none | 5.26 | 3.9 | build/layout2/shield2_ss_cold |
| ibias beside c6 and ref | tt | 4.121 | 2.19 | 1.73 | 3.79 | 3.9 | build/layout2/shield3_tt |
| ref riser between the code lines and ibias (final) | tt | 4.120 | 1.08 | 0.85 | 3.68 | 4.1 | build/layout2/shield4_tt |
| ref riser between the code lines and ibias (final) | ff_hot | 3.347 | 0.60 | 0.47 | 2.78 | 3.8 | build/layout2/shield4_ff_hot |
| ref riser between the code lines and ibias (final) | ss_cold | none | none | none | 5.11 | 4.0 | build/layout2/shield4_ss_cold |

The plan's budget of 0.3 % of range is not met at any corner. On the final layout the largest error at tt and ff_hot is the step at code 64 described below, and away from codes 64 to 67 the INL is 0.26 LSB at ff_hot (0.20 % of range). At ss_cold the bench prints no figures on any layout, because the last codes fire after the reference has fallen. The latest out edge comes 10.13 ns after ref on the old layout and 10.23 ns on the final one, past the 9 ns that the bench accepts. The schematic's t0 of 1.30 ns grows to 3.6 to 3.8 ns on the extracted layout, and that growth is what pushes the high codes out of the window at the slow corner.

## Layout changes

- vth, dac, cs and qs each run in their channel between two metal2 tracks on vss, which are tied to the vss riser.
- The vth riser sits between the vss and vdd risers, and the qs riser between ibias and ds0. Before, vth ran beside rx and dac, and qs beside cs.
- The ramp cascode moved from the DAC tier into the logic tier beside its two switches. rx no longer needs a riser, and its capacitance fell from 123 fF to 39 fF.
- The code lines no longer face or cross ibias. Their risers lie between the supplies and the ref riser, and ibias lies outside ref, so no code track passes under it.

The couplings from vth to rx and dac fell from about 30 fF each to under 1 fF, and cs to qs from 95 fF to 1 fF. The block grew from 37,077 um2 to 44,612 um2.

## Where the remaining error comes from

After the second layout change the INL at tt had two parts. Odd codes come out about 0.9 LSB later than even ones, and a smooth bow of about 1 LSB peaks near code 40. We bisected them on scratch copies of the merged netlist with the schematic's net names (from `signoff extract` on a configuration without the `extracted` key), in which selected coupling capacitors were moved to vss at both ends. Each row is one tt run, with its folder under build/layout2.

| Scratch netlist | INL (%) | Shape |
|---|---|---|
| first layout change, every coupling to vss (s1_allgnd_tt) | 0.95 | bow only |
| first layout change, couplings of cs, qs and ibias to vss (s1_csqs_tt) | 0.73 | bow only |
| as above, also those of rb, r, gon, gdump, sx, sy and ref (s1_csqs_rel_tt) | 1.20 | larger bow |
| second layout change, couplings of qs to vss (s2_qs_tt) | 1.12 | unchanged |
| second layout change, couplings of ibias to vss (s2_ib_tt) | 0.78 | bow only |
| second layout change, couplings between ibias and ds0 to ds6 to vss (s2_ibds_tt) | 1.13 | unchanged |
| second layout change, couplings between ibias and the code, reference and output lines to vss (s2_ibsig_tt) | 0.76 | bow only |
| second layout change, couplings of ibias to vss and every capacitor on cs, o1, o2, o3, o5, p4, cmpb and cmp removed (s2_ibcmp_tt) | 1.06 | larger bow, t0 2.34 ns |

The odd and even alternation entered through ibias. Bit 0 toggles on every reference edge in the bench, so a kick on ibias of alternating sign is left on the node by each code change, and ibias recovers only through the bias block's diode over tens of nanoseconds. Every current of the DTC, the ramp's among them, then differs between odd and even codes. Only 1.1 fF from c0 to ibias, where the c0 track passed under the ibias riser, was enough for 0.9 LSB. The last two layout changes took the code lines away from ibias. With ibias beside c6 (2.7 fF) the alternation was gone, but code 64, where c6 rises, came out 2.2 LSB late. With ref between them the couplings of ibias to the code lines are 1.6 fF to c6 and nothing measurable to the others, the alternation is gone and most of the bow with it. What remains at tt is a step of 1.1 LSB at code 64 that decays over three codes, and a bow of about 0.4 LSB (0.3 % of range) elsewhere.

On the second layout change the bow of about 1 LSB stayed when every coupling was moved to vss. Removing every capacitor on the comparator's nodes cut t0 by 1.5 ns but left a slightly larger bow, so the comparator's wire capacitance is not its cause. The final layout shows that a large part of it also came through ibias.

## Open work

- The 1.6 fF from c6 to ibias must go, and its path has not been traced yet. A decoupling capacitor from ibias to vdd would also lower every such kick in proportion.
- The remaining bow of about 0.4 LSB sits at the budget and needs its own bisection on the ground capacitance of the ramp, rx, rs and dac nodes.
- ss_cold must be brought back inside the reference's high time before its INL can be read. The comparator's wire capacitance holds 1.5 ns of t0 at tt, which makes it the first place to look.
