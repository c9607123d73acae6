.subckt sampler vdd vss tap_p tap_n smp win en ibias iout held_p held_n hit wramp=5.2 wx=7.5 wy=1.745 wz=2.15 wxc=2.5 lcp=0.5 lcn=1.5 ldeg=20 wsk=2 wts=2.03 wnc=8 lnc=0.4

* TAP AND CLOCK INPUT STAGES
xtp tap_p vss vss vdd vdd a1 sky130_fd_sc_hd__inv_2
xtn tap_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_2
xs1 smp vss vss vdd vdd s1 sky130_fd_sc_hd__inv_2
xs2 smp vss vss vdd vdd t1 sky130_fd_sc_hd__inv_2
xs3 smp vss vss vdd vdd x1 sky130_fd_sc_hd__inv_2

* TAP_P START PATH
xa2 a1 vss vss vdd vdd a2 sky130_fd_sc_hd__inv_1
xa3 a2 vss vss vdd vdd a3 sky130_fd_sc_hd__inv_1
xa4 a3 vss vss vdd vdd a4 sky130_fd_sc_hd__inv_1

* TAP_N START PATH
* One stage more than the tap_p side; the smp paths carry the matching half stage as load
xb2 b1 vss vss vdd vdd b2 sky130_fd_sc_hd__inv_1
xb3 b2 vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1
xb4 b3 vss vss vdd vdd b4 sky130_fd_sc_hd__inv_1
xb5 b4 vss vss vdd vdd b5 sky130_fd_sc_hd__inv_1

* SMP START PATHS
xs1b s1 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
xs1c s2 vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
xs1d s3 vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
xt1b t1 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xt1c t2 vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xt1d t3 vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
xmst1 vss s2 vss vss sky130_fd_pr__nfet_01v8 w={wts} l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst2 vss t2 vss vss sky130_fd_pr__nfet_01v8 w={wts} l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET RELEASE
* Each held node has a single reset device, released by whichever of its own edge or smp comes first, so its kick lands before the ramp in every case
xra a1 x1 vss vss vdd vdd rga sky130_fd_sc_hd__nand2_1
xrs s1 x1 vss vss vdd vdd rgs sky130_fd_sc_hd__nand2_1
xrb b1 x1 vss vss vdd vdd rgb sky130_fd_sc_hd__nand2_1
xrt t1 x1 vss vss vdd vdd rgt sky130_fd_sc_hd__nand2_1
xmrb vdd rgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrt vdd rgt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WINDOW GATE FOR THE TAP RAMP
* The tap ramp may start only inside the window, and once smp has risen it runs on until the hold
xw1 win vss vss vdd vdd w1 sky130_fd_sc_hd__inv_1
xw2 w1 x1 vss vss vdd vdd w2 sky130_fd_sc_hd__nand2_1

* SMP FOR REPLICAS AND PULSE
xx2 x1 vss vss vdd vdd x2 sky130_fd_sc_hd__inv_2
xx3 x2 vss vss vdd vdd x3 sky130_fd_sc_hd__inv_1
xx4 x3 vss vss vdd vdd x4 sky130_fd_sc_hd__inv_1

* RAMP ENABLE
* The ramp current sources run into replica loads from the window edge until the hold, and are only steered at their own edge, so the ramps start at full current
xren w2 hold_b vss vss vdd vdd ren sky130_fd_sc_hd__and2_2
xa5 a4 vss vss vdd vdd a5 sky130_fd_sc_hd__inv_1
xb6 b5 vss vss vdd vdd b6 sky130_fd_sc_hd__inv_1
xs5 s4 vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1
xt5 t4 vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1

* HELD_N RAMP FROM THE TAP
xcn held_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmrn held_n rga vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhn held_n hold_b mn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn vdd vdd drn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsa mn a4 ka vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsb mn b5 kb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqa drn a5 ka vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqb drn b6 kb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmea ka ren ca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmeb kb ren cb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmca ca ngt vss vss sky130_fd_pr__nfet_01v8 w={wramp} l=1 ad=1.9 as=1.9 pd=14 ps=14
xmcb cb ngt vss vss sky130_fd_pr__nfet_01v8 w={wramp} l=1 ad=1.9 as=1.9 pd=14 ps=14
cwhn held_n vss 3f

* HELD_P RAMP FROM SMP
xcp held_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmrp held_p rgs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhp held_p hold_b mp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdp vdd vdd drp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmss mp s4 ks vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmst mp t4 kt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqs drp s5 ks vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqt drp t5 kt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmes ks ren cs vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmet kt ren ct vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcs cs ngs vss vss sky130_fd_pr__nfet_01v8 w={wramp} l=1 ad=1.9 as=1.9 pd=14 ps=14
xmct ct ngs vss vss sky130_fd_pr__nfet_01v8 w={wramp} l=1 ad=1.9 as=1.9 pd=14 ps=14
cwhp held_p vss 3f

* HOLD TIMING RAMP
xcx rx vss sky130_fd_pr__cap_mim_m3_1 w={wxc} l={wxc}
xmrx rx x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsx rx x4 cx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcx cx ngr vss vss sky130_fd_pr__nfet_01v8 w={wx} l=1 ad=3.5 as=3.5 pd=25 ps=25
xmhx1a hx1 rx vdd vdd sky130_fd_pr__pfet_01v8 w={wsk} l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhx1b hx1 rx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhx2 hx1 vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_2

* PULSE START RAMP
xcz rz vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xmrz rz x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsz rz x4 cz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcz cz ngr vss vss sky130_fd_pr__nfet_01v8 w={wz} l=1 ad=1.5 as=1.5 pd=11 ps=11
xmez1a ez1 rz vdd vdd sky130_fd_pr__pfet_01v8 w={wsk} l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmez1b ez1 rz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xez2 ez1 vss vss vdd vdd go_b sky130_fd_sc_hd__inv_1
xez3 go_b vss vss vdd vdd go sky130_fd_sc_hd__inv_1

* PULSE END RAMP
xcy ry vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xmry ry x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsy ry x4 cy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcy cy ngr vss vss sky130_fd_pr__nfet_01v8 w={wy} l=1 ad=1.5 as=1.5 pd=11 ps=11
xmey1a ey1 ry vdd vdd sky130_fd_pr__pfet_01v8 w={wsk} l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmey1b ey1 ry vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xey2 ey1 vss vss vdd vdd end_b sky130_fd_sc_hd__inv_1

* WINDOW CAPTURE AND PULSE
xwin smp win vss vss vdd vdd wq sky130_fd_sc_hd__dfxtp_1
xhit wq vss vss vdd vdd hit sky130_fd_sc_hd__buf_2
xarm wq en vss vss vdd vdd armed sky130_fd_sc_hd__and2_1
* The pulse waits about 1.2 ns after the hold, until the comparator has decided and the transconductor has settled from the common-mode steps of the hold and of the comparator's kick-back
xpo go end_b armed vss vss vdd vdd pon_n sky130_fd_sc_hd__nand3_2
xpoi pon_n vss vss vdd vdd pon sky130_fd_sc_hd__inv_2
* The complement goes through a pass gate rather than an inverter so both switch pairs turn over together
xmtga pon_n vdd pon_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmtgb pon_n vss pon_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLD SHORT
* The folding nodes stay tied together except from the ramp start to just after the pulse, so the held difference reaches the output only around its own pulse
xed1 end_b vss vss vdd vdd end_d sky130_fd_sc_hd__buf_1
xfw x2 end_d vss vss vdd vdd fold_shut sky130_fd_sc_hd__nand2_1
xfi fold_shut vss vss vdd vdd fold_open sky130_fd_sc_hd__inv_1

* OUTPUT STEERING
xmso1 o2 pon iout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmso2 o2 pon_b iout vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmsd1 o2 pon_b dum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd2 o2 pon dum vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIAS
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn nr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rgt nr ngt 100k
rgs nr ngs 100k
rgr nr ngr 100k
xdgt vss ngt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdgs vss ngs vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdgr vss ngr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpt nt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l={lcp} ad=0.18 as=0.18 pd=1.78 ps=1.78
xmnc vcp nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmpk vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l={lcn} ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcp2 vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcn2 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TRANSCONDUCTOR
xmir fr held_n sr vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmio fo held_p so vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg sr so vss sky130_fd_pr__res_high_po_0p35 l={ldeg}
xmtr sr nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmto so nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmbr fr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmfs fr fold_open fo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half-size dummies on both folding nodes take back the short's channel charge when it opens
xmfdr fr fold_shut fr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfdo fo fold_shut fo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbo fo ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmcr o1 vcp fr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmco o2 vcp fo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc1 o1 vcn n1 vss sky130_fd_pr__nfet_01v8 w={wnc} l={lnc} ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd1 n1 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnmo m2 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnno o2 vcn m2 vss sky130_fd_pr__nfet_01v8 w={wnc} l={lnc} ad=2.32 as=2.32 pd=16.58 ps=16.58

* DUMMY NODE FOLLOWER
xmfa fa iout fs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb dum o2 fs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfc fa fa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfd dum fa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmft fs nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends
