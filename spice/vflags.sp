.subckt vflags vdd vss clk vctrl vreg edge_lo edge_hi

* THRESHOLD LADDER
* 30 units from vreg, tapped at 9 and 23.25 units for 0.45 V and 1.16 V. The high tap sits a
* quarter unit up because vreg is 1.8% low at ff_hot, where 23 units tripped at 1.129 V.
xrl0 vss lad1 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1 $ units near 65 kOhm, 0.75 uA down the ladder
xrl1 lad1 lad2 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl2 lad2 lad3 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl3 lad3 lad4 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl4 lad4 lad5 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl5 lad5 lad6 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl6 lad6 lad7 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl7 lad7 lad8 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl8 lad8 th_lo vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl9 th_lo lad10 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl10 lad10 lad11 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl11 lad11 lad12 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl12 lad12 lad13 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl13 lad13 lad14 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl14 lad14 lad15 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl15 lad15 lad16 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl16 lad16 lad17 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl17 lad17 lad18 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl18 lad18 lad19 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl19 lad19 lad20 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl20 lad20 lad21 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl21 lad21 lad22 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl22 lad22 lad23 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl23a lad23 th_hi vss sky130_fd_pr__res_xhigh_po_0p35 l=2.25 m=1
xrl23b th_hi lad24 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.75 m=1
xrl24 lad24 lad25 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl25 lad25 lad26 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl26 lad26 lad27 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl27 lad27 lad28 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl28 lad28 lad29 vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xrl29 lad29 vreg vss sky130_fd_pr__res_xhigh_po_0p35 l=9 m=1
xcth_lo th_lo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 $ about 0.2 pF, filters the ring's ripple on vreg
xcth_hi th_hi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

* BIAS
xrb vreg nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=350 m=1 $ near 2.6 MOhm, 0.3 uA into each branch
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the mirrors copy it closely
xmnp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwnbias nbias vss 5f
cwpbias pbias vss 5f

* HIGH COMPARATOR
* An nfet pair, since 1.15 V leaves no headroom for a pfet tail at 1.71 V
xmht htail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1 ho vctrl htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for a few mV of offset
xmh2 hd th_hi htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhd hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhm ho hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhs hs ho vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the mirror's W/L against the whole tail current, so the pair trips balanced
xmhl hs nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwho ho vss 2f
cwhs hs vss 2f

* LOW COMPARATOR
* A pfet pair in its own well, since 0.45 V is below an nfet pair's range
xmlt ltail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low saturation voltage, the tail sits near 1.4 V at ss_cold
xml1 ld vctrl ltail ltail sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and short for a low source-gate drop at 0.45 V
xml2 lo th_lo ltail ltail sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmld ld ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlm lo ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmls ls lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the high side
xmll ls pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwlo lo vss 2f
cwls ls vss 2f

* DECISION
* The flops take both flags on the rising reference edge, about 14 ns after
* the sampler's last pulse, when vctrl is at its quietest. The flags then
* stand still around the falling edge on which the logic reads them.
xclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xflag_lo clk_buf ls vss vss vdd vdd edge_lo sky130_fd_sc_hd__dfxtp_1
xflag_hi clk_buf hs vss vss vdd vdd edge_hi sky130_fd_sc_hd__dfxtp_1
cwclk_buf clk_buf vss 2f
.ends vflags
