.subckt bias vdd vss en ib_ldo ib_dtc ib_smp ib_cp vref vmid

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb pbg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffa amp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs nd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* The lvt pair senses nodea and nodeb themselves, which keeps the gain from its offset to vref near 7.
* Nodea drives the output side, so the currents rise while nodea is above nodeb. The kit draws one mismatch
* value per instance whatever its m, so matched devices are single wide devices.
* Xb5 and the xb6 mirror drive the xbd diode, and amp rests at the level of its load diode.
xbt btail ngate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1.25 uA, low gm keeps the loop slower than the pbg pole
xb1 amp nodea btail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ lvt keeps the tail in saturation with the nodes at 0.52 V at ff_hot
xb2 bdiode nodeb btail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 480 um2 a side, 0.25 mV sigma
xb3 bdiode bdiode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low gm/I and large area, their offset reaches the input at about two thirds
xb4 amp bdiode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbc amp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8 $ 14 pF dominant pole, a MOS gate here was barely inverted at amp
xb5 nd amp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same density as xb3
xb6 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs pbg nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 times xb6, 10 uA into xbd
xbd pbg pbg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 m=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ two copies of xba, the gm moves the pbg pole up
cwpbg pbg vss 10f
cwamp amp vss 5f
cwnd nd vss 5f

* BANDGAP CORE
* Current-mode bandgap, 5.5 uA a branch. R1/R0 near 10 cancels the VEB slope, vref = (R2/R1)(VEB + (R1/R0) dVEB).
* R1 of branch a is 3.8 % larger, so while both pnp are off nodea sits above nodeb and the amplifier drives
* the currents up. With equal R1 an amplifier offset of one sign held a second state near nodea = 0.52 V at tt.
xba nodea pbg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ long and wide, vref follows the match of xpr to this pair
xbb nodeb pbg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq1 vss vss nodea sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 nodeb emit2 vss sky130_fd_pr__res_high_po_0p69 l=45.8 $ R0 22.1 kOhm, set for the flattest vref from -40 to 125 C
xq2 vss vss emit2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
xr1a nodea vss vss sky130_fd_pr__res_high_po_0p69 l=501 $ R1 237 kOhm
xr1b nodeb vss vss sky130_fd_pr__res_high_po_0p69 l=482 $ R1 228 kOhm, same width as R2 and R0 so the ratios hold
cwnodea nodea vss 5f
cwnodeb nodeb vss 5f

* BANDGAP START-UP
* The detector pulls amp, the slow node, down while nodea is low. A kick on pbg itself relaxation-oscillated with the amplifier.
xbs1 bdet enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA pull-up
xbs2 bdet nodea vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ off below 0.4 V, on at the 0.52 V of ff_hot
xbs3 amp bdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE OUTPUT
xpr vraw pbg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ copy of xba
xrr vraw vss vss sky130_fd_pr__res_high_po_0p69 l=282.6 $ R2 134 kOhm, trimmed to 0.75 V at tt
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
