.subckt vflags vdd vss clk vctrl vreg edge_lo edge_hi

* THRESHOLD DIVIDER
* Each kit poly resistor is a behavioural element evaluated at every Newton iteration, so the
* taps come from three long resistors and not from a ladder of units. The taps sit at 0.3027
* and 0.7735 of vreg, which centres both trips between their bounds over tt and ff_hot, where
* vreg is 1.8% low.
xrd0 vss th_lo vss sky130_fd_pr__res_xhigh_po_0p69 l=190.4 m=1 $ 0.69 um wide for 4.6 times the area of 0.35 um, half the ratio mismatch
xrd1 th_lo th_hi vss sky130_fd_pr__res_xhigh_po_0p69 l=296.3 m=1 $ 2 MOhm in all, 0.75 uA from vreg
xrd2 th_hi vreg vss sky130_fd_pr__res_xhigh_po_0p69 l=142.6 m=1 $ long, so the fixed heads stay under 0.1% of each segment
xcth_lo th_lo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 $ about 0.2 pF on the taps' 0.35 to 0.42 MOhm, a pole near 2 MHz against the ring's ripple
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
