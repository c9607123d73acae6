.subckt ring vreg vss vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3

* DELAY STAGES
* Stages 1 to 3 cross their inputs (p1 from n0) and stage 0 does not (p0 from
* p3), which gives the loop its one inversion. Rising edges then run p0 p1 p2
* p3 n0 n1 n2 n3, an eighth of a period apart.
xmpp0 p0 p3 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ minimum length, at 0.3 um a 1.5 V pfet gives 40% of the current and band 0 misses 1 GHz
xmnp0 p0 p3 foot0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice minimum length for flicker noise
xmpn0 n0 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnn0 n0 n3 foot0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpp1 p1 n0 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnp1 p1 n0 foot1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpn1 n1 p0 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnn1 n1 p0 foot1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpp2 p2 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnp2 p2 n1 foot2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpn2 n2 p1 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnn2 n2 p1 foot2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpp3 p3 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnp3 p3 n2 foot3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpn3 n3 p2 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnn3 n3 p2 foot3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* CROSS-COUPLED PAIRS
xmxpp0 p0 n0 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the stage, holds p and n apart without slowing the edges
xmxnp0 p0 n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxpn0 n0 p0 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxnn0 n0 p0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxpp1 p1 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxnp1 p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxpn1 n1 p1 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxnn1 n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxpp2 p2 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxnp2 p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxpn2 n2 p2 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxnn2 n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxpp3 p3 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxnp3 p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxpn3 n3 p3 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxnn3 n3 p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STARVING FOOTERS
* The fixed device sets band 0 near 1 GHz at the top of the window, and the
* vctrl device adds about 13% of fine range over 0.45 to 1.15 V. Below its
* threshold (0.6 to 0.7 V) it adds little, so the gain is lowest at the bottom
* of the window.
xmfix0 foot0 vreg vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtun0 foot0 vctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfix1 foot1 vreg vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtun1 foot1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfix2 foot2 vreg vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtun2 foot2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfix3 foot3 vreg vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtun3 foot3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CAPACITOR BANDS
* Bit j is 2^j units of 4.48 fF in series with 2^j minimum switches (about
* 2.3 kOhm each, 10 ps). An open switch leaves its plate floating, and the
* plate settles within a few cycles with its low peak a little below ground.
* No pull-up is fitted, because one weak enough not to ground the plate has a
* gate that loads the node more than the junction it would protect.
* p0
xcp0_0 p0 p0_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsp0_0 p0_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwp0_0 p0_0 vss 0.1f
xcp0_1 p0 p0_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsp0_1 p0_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwp0_1 p0_1 vss 0.2f
xcp0_2 p0 p0_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsp0_2 p0_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwp0_2 p0_2 vss 0.4f
xcp0_3 p0 p0_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsp0_3 p0_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwp0_3 p0_3 vss 0.8f
xcp0_4 p0 p0_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsp0_4 p0_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwp0_4 p0_4 vss 1.6f
xcp0_5 p0 p0_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsp0_5 p0_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwp0_5 p0_5 vss 3.2f
* p1
xcp1_0 p1 p1_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsp1_0 p1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwp1_0 p1_0 vss 0.1f
xcp1_1 p1 p1_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsp1_1 p1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwp1_1 p1_1 vss 0.2f
xcp1_2 p1 p1_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsp1_2 p1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwp1_2 p1_2 vss 0.4f
xcp1_3 p1 p1_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsp1_3 p1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwp1_3 p1_3 vss 0.8f
xcp1_4 p1 p1_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsp1_4 p1_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwp1_4 p1_4 vss 1.6f
xcp1_5 p1 p1_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsp1_5 p1_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwp1_5 p1_5 vss 3.2f
* p2
xcp2_0 p2 p2_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsp2_0 p2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwp2_0 p2_0 vss 0.1f
xcp2_1 p2 p2_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsp2_1 p2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwp2_1 p2_1 vss 0.2f
xcp2_2 p2 p2_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsp2_2 p2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwp2_2 p2_2 vss 0.4f
xcp2_3 p2 p2_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsp2_3 p2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwp2_3 p2_3 vss 0.8f
xcp2_4 p2 p2_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsp2_4 p2_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwp2_4 p2_4 vss 1.6f
xcp2_5 p2 p2_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsp2_5 p2_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwp2_5 p2_5 vss 3.2f
* p3
xcp3_0 p3 p3_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsp3_0 p3_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwp3_0 p3_0 vss 0.1f
xcp3_1 p3 p3_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsp3_1 p3_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwp3_1 p3_1 vss 0.2f
xcp3_2 p3 p3_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsp3_2 p3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwp3_2 p3_2 vss 0.4f
xcp3_3 p3 p3_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsp3_3 p3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwp3_3 p3_3 vss 0.8f
xcp3_4 p3 p3_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsp3_4 p3_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwp3_4 p3_4 vss 1.6f
xcp3_5 p3 p3_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsp3_5 p3_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwp3_5 p3_5 vss 3.2f
* n0
xcn0_0 n0 n0_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsn0_0 n0_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwn0_0 n0_0 vss 0.1f
xcn0_1 n0 n0_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsn0_1 n0_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwn0_1 n0_1 vss 0.2f
xcn0_2 n0 n0_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsn0_2 n0_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwn0_2 n0_2 vss 0.4f
xcn0_3 n0 n0_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsn0_3 n0_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwn0_3 n0_3 vss 0.8f
xcn0_4 n0 n0_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsn0_4 n0_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwn0_4 n0_4 vss 1.6f
xcn0_5 n0 n0_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsn0_5 n0_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwn0_5 n0_5 vss 3.2f
* n1
xcn1_0 n1 n1_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsn1_0 n1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwn1_0 n1_0 vss 0.1f
xcn1_1 n1 n1_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsn1_1 n1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwn1_1 n1_1 vss 0.2f
xcn1_2 n1 n1_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsn1_2 n1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwn1_2 n1_2 vss 0.4f
xcn1_3 n1 n1_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsn1_3 n1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwn1_3 n1_3 vss 0.8f
xcn1_4 n1 n1_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsn1_4 n1_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwn1_4 n1_4 vss 1.6f
xcn1_5 n1 n1_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsn1_5 n1_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwn1_5 n1_5 vss 3.2f
* n2
xcn2_0 n2 n2_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsn2_0 n2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwn2_0 n2_0 vss 0.1f
xcn2_1 n2 n2_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsn2_1 n2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwn2_1 n2_1 vss 0.2f
xcn2_2 n2 n2_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsn2_2 n2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwn2_2 n2_2 vss 0.4f
xcn2_3 n2 n2_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsn2_3 n2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwn2_3 n2_3 vss 0.8f
xcn2_4 n2 n2_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsn2_4 n2_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwn2_4 n2_4 vss 1.6f
xcn2_5 n2 n2_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsn2_5 n2_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwn2_5 n2_5 vss 3.2f
* n3
xcn3_0 n3 n3_0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=1
xmsn3_0 n3_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwn3_0 n3_0 vss 0.1f
xcn3_1 n3 n3_1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=2
xmsn3_1 n3_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
cwn3_1 n3_1 vss 0.2f
xcn3_2 n3 n3_2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=4
xmsn3_2 n3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cwn3_2 n3_2 vss 0.4f
xcn3_3 n3 n3_3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=8
xmsn3_3 n3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
cwn3_3 n3_3 vss 0.8f
xcn3_4 n3 n3_4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=16
xmsn3_4 n3_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
cwn3_4 n3_4 vss 1.6f
xcn3_5 n3 n3_5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.45 m=32
xmsn3_5 n3_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwn3_5 n3_5 vss 3.2f

* WIRE LOADS
* Each phase runs to its six bands, the next stage, an output buffer and one
* inv_2 input, so every phase carries the same estimate.
cwp0 p0 vss 12f
cwp1 p1 vss 12f
cwp2 p2 vss 12f
cwp3 p3 vss 12f
cwn0 n0 vss 12f
cwn1 n1 vss 12f
cwn2 n2 vss 12f
cwn3 n3 vss 12f
cwfoot0 foot0 vss 2f
cwfoot1 foot1 vss 2f
cwfoot2 foot2 vss 2f
cwfoot3 foot3 vss 2f
cwb0 b0 vss 15f
cwb1 b1 vss 15f
cwb2 b2 vss 15f
cwb3 b3 vss 15f
cwb4 b4 vss 15f
cwb5 b5 vss 15f
cwvctrl vctrl vss 10f
.ends ring
