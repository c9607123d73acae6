.subckt sampler vdd vss tap_p tap_n smp win en ibias iout held_p held_n hit

* TAP AND CLOCK INPUT STAGES
* The held difference is the tap's ramp against an identical ramp started by smp, so both edges
* enter through the same kit inverter and the same number of stages
xtp tap_p vss vss vdd vdd a1 sky130_fd_sc_hd__inv_2   $ the ring node sees exactly one inv_2 input
xtn tap_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_2   $ the ring node sees exactly one inv_2 input
xs1 smp vss vss vdd vdd s1 sky130_fd_sc_hd__inv_2     $ same cell and load as the tap inputs
xs2 smp vss vss vdd vdd t1 sky130_fd_sc_hd__inv_2     $ same cell and load as the tap inputs
xs3 smp vss vss vdd vdd x1 sky130_fd_sc_hd__inv_2     $ drives the timing replicas and gates
cwa1 a1 vss 1f
cwb1 b1 vss 1f
cws1 s1 vss 1f
cwt1 t1 vss 1f

* TAP_P START PATH
xa2 a1 vss vss vdd vdd a2 sky130_fd_sc_hd__inv_1
xa3 a2 vss vss vdd vdd a3 sky130_fd_sc_hd__inv_1
xa4 a3 vss vss vdd vdd a4 sky130_fd_sc_hd__inv_1
xa5 a4 vss vss vdd vdd a5 sky130_fd_sc_hd__inv_1

* TAP_N START PATH
* tap_n falls at the crossing, so this path has one stage more than tap_p. The smp paths carry
* the matching half stage as gate load.
xb2 b1 vss vss vdd vdd b2 sky130_fd_sc_hd__inv_1
xb3 b2 vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1
xb4 b3 vss vss vdd vdd b4 sky130_fd_sc_hd__inv_1
xb5 b4 vss vss vdd vdd b5 sky130_fd_sc_hd__inv_1
xb6 b5 vss vss vdd vdd b6 sky130_fd_sc_hd__inv_1

* SMP START PATHS
xs1b s1 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
xs1c s2 vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
xs1d s3 vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
xs1e s4 vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1
xt1b t1 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xt1c t2 vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xt1d t3 vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
xt1e t4 vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
xmst1 vss s2 vss vss sky130_fd_pr__nfet_01v8 w=1.74 l=0.5 ad=0.5 as=0.5 pd=4.06 ps=4.06   $ half-stage trim, sets the zero at typical
xmst2 vss t2 vss vss sky130_fd_pr__nfet_01v8 w=1.74 l=0.5 ad=0.5 as=0.5 pd=4.06 ps=4.06   $ half-stage trim, sets the zero at typical

* RESET RELEASE
* Each held node has one reset device, released by whichever of its own edge or smp comes first,
* so its release kick lands before its ramp in every case
xra a1 x1 vss vss vdd vdd rga sky130_fd_sc_hd__nand2_1
xrs s1 x1 vss vss vdd vdd rgs sky130_fd_sc_hd__nand2_1
xrb b1 x1 vss vss vdd vdd rgb sky130_fd_sc_hd__nand2_1
xrt t1 x1 vss vss vdd vdd rgt sky130_fd_sc_hd__nand2_1
xmrb vdd rgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ dummy of the reset device load
xmrt vdd rgt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ dummy of the reset device load

* WINDOW GATE
* The tap ramp may only start inside the window, and once smp has risen it runs on until the hold
xw1 win vss vss vdd vdd w1 sky130_fd_sc_hd__inv_1
xw2 w1 x1 vss vss vdd vdd w2 sky130_fd_sc_hd__nand2_1

* SMP FOR REPLICAS AND PULSE
xx2 x1 vss vss vdd vdd x2 sky130_fd_sc_hd__inv_2
xx3 x2 vss vss vdd vdd x3 sky130_fd_sc_hd__inv_2                      $ also drives the kick capacitors
xx4 x3 vss vss vdd vdd x4 sky130_fd_sc_hd__inv_1
cwx2 x2 vss 3f

* RAMP ENABLE
* The ramp sources run into replica loads from the window edge until the hold and are steered
* onto the held node at their own edge, so each ramp starts at full current
xren w2 hold_b vss vss vdd vdd ren sky130_fd_sc_hd__and2_2
cwren ren vss 2f

* HELD_N RAMP FROM THE TAP
xcn held_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                           $ 50 fF hold capacitor
xmrn held_n rga vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ resets 60 fF within half a period
xmhn held_n hold_b mn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ hold switch, cascode while ramping
xmdn vdd vdd drn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ replica of the hold switch
xmsa mn a4 ka vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ steering pair, 3 um keeps 65 uA under 0.1 V
xmsb mn b5 kb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ steering pair
xmqa drn a5 ka vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ steering pair
xmqb drn b6 kb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ steering pair
xmea ka ren ca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ enable switch
xmeb kb ren cb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ enable switch
xmca ca ngt vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=1 ad=1.13 as=1.13 pd=8.58 ps=8.58    $ 39 uA, half the ramp, long for output resistance
xmcb cb ngt vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=1 ad=1.13 as=1.13 pd=8.58 ps=8.58    $ 39 uA, half the ramp
cwhn held_n vss 3f
cwmn mn vss 1f

* HELD_P RAMP FROM SMP
xcp held_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                           $ 50 fF hold capacitor
xmrp held_p rgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as the tap side
xmhp held_p hold_b mp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the tap side
xmdp vdd vdd drp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ as the tap side
xmss mp s4 ks vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ as the tap side
xmst mp t4 kt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ as the tap side
xmqs drp s5 ks vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the tap side
xmqt drp t5 kt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the tap side
xmes ks ren cs vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the tap side
xmet kt ren ct vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the tap side
xmcs cs ngs vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=1 ad=1.13 as=1.13 pd=8.58 ps=8.58  $ as the tap side
xmct ct ngs vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=1 ad=1.13 as=1.13 pd=8.58 ps=8.58  $ as the tap side
cwhp held_p vss 3f
cwmp mp vss 1f

* HOLD TIMING RAMP
* A faster replica of the smp ramp trips a high-threshold inverter about 0.3 ns after the held
* ramps start, where both are well into their straight part
xcx rx vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5                                            $ 12.5 fF
xmrx rx x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsx rx x4 cx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcx cx ngr vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58      $ 70 uA, sets the hold instant
xmhx1a hx1 rx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ strong PMOS lifts the trip point near 0.9 V
xmhx1b hx1 rx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhx2 hx1 vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_2
cwhb hold_b vss 2f

* PULSE RAMPS
* Identical ramps and trip inverters. The start ramp carries a kick capacitor Ck tied to x3, which
* falls as the ramps start, and the end ramp the same capacitor tied to vss, so the start trips
* earlier by vdd*Ck/I (about 0.33 ns) whatever the slope. The pulse width over the held slope is
* then a ratio of capacitors and of currents. The fold-open ramp carries a second kick and trips
* about 0.13 ns ahead of the start.
xcz rz vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                            $ 40 fF, pulse start
xkz rz x3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35                                             $ kick
xmrz rz x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsz rz x4 cz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcz cz ngr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58      $ 25 uA
xmez1a ez1 rz vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmez1b ez1 rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xez2 ez1 vss vss vdd vdd go_b sky130_fd_sc_hd__inv_1
xez3 go_b vss vss vdd vdd go sky130_fd_sc_hd__inv_1

xcy ry vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                            $ 40 fF, pulse end
xky ry vss sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35                                            $ matches the kick
xmry ry x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsy ry x4 cy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcy cy ngr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58      $ 25 uA
xmey1a ey1 ry vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmey1b ey1 ry vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xey2 ey1 vss vss vdd vdd end_b sky130_fd_sc_hd__inv_1

xcw rw vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                            $ 40 fF, fold open
xkw1 rw x3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35                                            $ kick as the start ramp
xkw2 rw x3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35                                            $ second kick
xmrw rw x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw rw x4 cw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcw cw ngr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58      $ 25 uA
xmew1a ew1 rw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmew1b ew1 rw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwrz rz vss 1f
cwry ry vss 1f
cwrw rw vss 1f

* WINDOW CAPTURE AND PULSE
xwin smp win vss vss vdd vdd wq sky130_fd_sc_hd__dfxtp_1
xhit wq vss vss vdd vdd hit sky130_fd_sc_hd__buf_2
xarm wq en vss vss vdd vdd armed sky130_fd_sc_hd__and2_1
xpo go end_b armed vss vss vdd vdd pon_n sky130_fd_sc_hd__nand3_2
xpoi pon_n vss vss vdd vdd pon sky130_fd_sc_hd__inv_2
cwpon pon vss 1f

* MAKE BEFORE BREAK
* The output pair closes before the dummy pair opens and the dummy pair closes before the output
* pair opens, so o2 is never left floating and each pair gives back at one edge the channel charge
* that it took at the other. With the edges apart, o2 took that charge from vctrl alone.
xpod pon vss vss vdd vdd pon_d sky130_fd_sc_hd__clkdlybuf4s15_1
xoff pon pon_d vss vss vdd vdd out_on_b sky130_fd_sc_hd__nor2_1
xon out_on_b vss vss vdd vdd out_on sky130_fd_sc_hd__inv_1
xdon pon pon_d vss vss vdd vdd dum_on sky130_fd_sc_hd__nand2_1
xdoff dum_on vss vss vdd vdd dum_on_b sky130_fd_sc_hd__inv_1
cwoon out_on vss 1f
cwdon dum_on vss 1f

* FOLD SHORT
* The folding nodes are tied together except from the fold-open trip to just after the pulse, so
* the transconductor drives the dummy node only briefly
xed1 end_b vss vss vdd vdd end_d sky130_fd_sc_hd__buf_1
xfw ew1 end_d vss vss vdd vdd fold_shut sky130_fd_sc_hd__nand2_1
xfi fold_shut vss vss vdd vdd fold_open sky130_fd_sc_hd__inv_1

* OUTPUT STEERING
* Both halves are lvt: at ss_cold a regular NMOS is off above vctrl = 0.9 V and a regular PMOS
* below 1.1 V, which would leave no path in the middle of the control window
xmso1 o2 out_on iout vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 3.5 kOhm at ss_cold and 0.8 V
xmso2 o2 out_on_b iout vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 5 kOhm at ss_cold and 1.0 V
xmsd1 o2 dum_on dum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of the output switch
xmsd2 o2 dum_on_b dum vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ mirror of the output switch
cwo2 o2 vss 1f
cwiout iout vss 2f

* BIAS
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 10 uA diode, pin near 0.6 V
xmpn nr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2       $ 20 uA for the ramp reference
xmnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ ramp reference, same L as the ramp sources
* Separate filtered gate lines for the tap ramps, the smp ramps and the replicas, so that one
* group's switching kick does not reach another
xrgt nr ngt vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6   $ 100 kOhm at tt, with 0.86 pF a 86 ns gate-line filter
xrgs nr ngs vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6   $ 100 kOhm, no DC current, so its spread moves only the corner
xrgr nr ngr vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6   $ 100 kOhm, body on vss, the substrate under the poly
xdgt vss ngt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 0.86 pF gate-line decoupling
xdgs vss ngs vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 0.86 pF gate-line decoupling
xdgr vss ngr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 0.86 pF gate-line decoupling
xmpt nt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 10 uA for the tails
xmnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ tail reference, long for output resistance
xmpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.18 as=0.18 pd=1.78 ps=1.78          $ weak diode puts the folding nodes near 1.45 V
xmnc vcp nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2           $ 20 uA through the cascode bias
xmpk vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 10 uA through the cascode bias
xmnk vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ weak diode leaves 0.2 V on the mirror
xdcp2 vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ cascode bias decoupling
xdcn2 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ cascode bias decoupling

* TRANSCONDUCTOR
* Degenerated NMOS pair, folded into PMOS cascodes and an NMOS cascode mirror. iout sources
* when held_n is above held_p.
xmir fr held_n sr vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1/gm about 2.5 kOhm at 20 uA
xmio fo held_p so vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1/gm about 2.5 kOhm at 20 uA
xrdeg sr so vss sky130_fd_pr__res_high_po_0p35 l=20                                          $ about 19 kOhm, sets Gm near 80 uA/V
xmtr sr nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2       $ 20 uA tail
xmto so nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2       $ 20 uA tail
xmbr fr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ 40 uA, covers the tail and the swing
xmbo fo ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ 40 uA
xmfs fr fold_open fo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short well below 1/gm of the cascodes
* Half-size dummies on both folding nodes take back the short's channel charge when it opens
xmfdr fr fold_shut fr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfdo fo fold_shut fo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcr o1 vcp fr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode, small for a fast folding node
xmco o2 vcp fo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode
xmnc1 o1 vcn n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ wide cascode keeps the mirror out of triode
xmnd1 n1 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ short mirror, settles within 0.1 ns
xmnmo m2 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ short mirror
xmnno o2 vcn m2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ wide cascode
cwfr fr vss 2f
cwfo fo vss 2f

* DUMMY NODE FOLLOWER
* A unity-gain buffer holds dum at vctrl, so o2 sees the same voltage through the same switch on
* either side of the steering and the switch resistance drops out of the delivered charge
xmfa fa iout fs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ wide pair, low gate-source voltage
xmfb dum dum fs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ wide pair
xmfc fa fa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2     $ long load for gain
xmfd dum fa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2    $ long load for gain
xmft fs nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3     $ 30 uA tail, sinks the transconductor's whole swing
xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                           $ 98 fF, compensates the follower

.ends
