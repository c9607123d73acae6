.subckt filter vdd vss vctrl preset vmid

* ZERO RESISTOR
xr vctrl zero vss sky130_fd_pr__res_high_po_0p69 l=50.1 $ about 460 ohm/um plus the heads, 24 kOhm

* INTEGRATING CAPACITOR
* 22 plates of 30 x 30 um, 19,800 um2, 40.1 pF at typical
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* RIPPLE CAPACITOR
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 $ 484 um2, 0.985 pF at typical

* PRESET
xinvp preset vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_1
xmnz zero preset vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few hundred ohms, far below the vmid source
xmpz zero preset_b vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ conducts above vmid where the nfet weakens
xmnv vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ C2 alone, small for low leakage
xmpv vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the nfet drive

* WIRE LOADS
cwz zero vss 20f
cwv vctrl vss 10f
cwp preset_b vss 2f
.ends filter
