.subckt bias vdd vss en ib_ldo ib_dtc ib_smp ib_cp vref vmid

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb pbg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffa amp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffk kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffd bdet enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CONSTANT-GM CORE
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for matching to the outputs
xn2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 4
xrs nsrc vss vss sky130_fd_pr__res_high_po_0p69 l=12 $ 6.2 kOhm sets 10 uA at tt
xp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short, the long pfet threshold leaves no headroom at ss_cold
xp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwpgate pgate vss 10f
cwngate ngate vss 20f

* CORE START-UP
xsu1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA pull-up
xsu2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
xpc ncas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1/5 of xn1, 0.2 V across each mirror

* OUTPUT MIRRORS
* Each pin sinks the core current and holds it within 0.5 % from 0.5 V to vdd - 0.3 V.
xm_ldo c_ldo ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xn1
xc_ldo ib_ldo ncas c_ldo vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_dtc c_dtc ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc_dtc ib_dtc ncas c_dtc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_smp c_smp ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc_smp ib_smp ncas c_smp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_cp c_cp ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc_cp ib_cp ncas c_cp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwib_ldo ib_ldo vss 50f
cwib_dtc ib_dtc vss 50f
cwib_smp ib_smp vss 50f
cwib_cp ib_cp vss 50f

* BANDGAP AMPLIFIER
* The amplifier senses the 0.4 taps of R1 so that its pfet pair has headroom at ss_cold.
* A second stage into the xbd diode drives pbg, so the first stage output sits at its own diode level and has no systematic offset.
xbt btail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the core current
xb1 bdiode tapa btail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb2 amp tapb btail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb3 bdiode bdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 amp bdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc vss amp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 pF dominant pole
xbs pbg amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as xb4 at tt
xbd pbg pbg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwpbg pbg vss 10f
cwamp amp vss 5f

* BANDGAP CORE
* Current-mode bandgap, 5 uA a branch. R1/R0 near 10 cancels the VEB slope, vref = (R2/R1)(VEB + (R1/R0) dVEB).
xba nodea pbg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbb nodeb pbg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xq1 vss vss nodea sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 nodeb emit2 vss sky130_fd_pr__res_high_po_0p35 l=24 $ R0 24.9 kOhm
xq2 vss vss emit2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
xr1at nodea tapa vss sky130_fd_pr__res_high_po_0p35 l=150 $ R1 250 kOhm in two parts
xr1ab tapa vss vss sky130_fd_pr__res_high_po_0p35 l=100
xr1bt nodeb tapb vss sky130_fd_pr__res_high_po_0p35 l=150
xr1bb tapb vss vss sky130_fd_pr__res_high_po_0p35 l=100
cwnodea nodea vss 5f
cwnodeb nodeb vss 5f

* BANDGAP START-UP
* The follower lifts amp, the slow node, while nodea is low. A kick on pbg itself relaxation-oscillated with the amplifier.
xbs1 bdet enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA pull-up
xbs2 bdet nodea vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ off below 0.4 V, on at the 0.52 V of ff_hot
xbs3 vdd bdet amp vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE OUTPUT
xpr vraw pbg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrr vraw vss vss sky130_fd_pr__res_high_po_0p35 l=150.8 $ R2 trimmed to 0.75 V at tt
xrf vraw vref vss sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kOhm
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 2 us with xrf
cwvref vref vss 50f

* MID-RAIL PRESET
xpm mtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmt mtop vmid vss sky130_fd_pr__res_high_po_0p35 l=110 $ 0.444 of vdd, 9 uA
xrmb vmid vss vss sky130_fd_pr__res_high_po_0p35 l=88
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
cwvmid vmid vss 50f
.ends bias
