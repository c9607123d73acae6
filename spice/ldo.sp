.subckt ldo vdd vss vref en ibias vreg

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffg gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffd drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs sinkgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofft tailbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb bleedgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS INPUT
* The tail and cascode gates are filtered near 200 kHz, because the ibias pin follows vdd only
* partly at 10 MHz and its ripple would reach the amplifier and the sink.
xpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pin near 1 V at 10 uA
xpt ntail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1
xnt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3 units, tail is 6
xrt ntail tailbias vss sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kOhm
xct vss tailbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.5 pF
xpc casdiode ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xnc casdiode casdiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near 1.1 V
xrc casdiode casbias vss sky130_fd_pr__res_high_po_0p35 l=500
xcb vss casbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the cascodes against gate kick

* ERROR AMPLIFIER
* Both outputs follow vdd at high frequency (mirror diode, compensation to vdd), so the cascoded
* input pair sees no supply ripple on its drains.
xtail tail tailbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA, 2x ibias
xinf fbcas fb tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, headroom at ss_cold
xinr refcas vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcf mirror casbias fbcas vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ keeps vdd off the input drains
xcr drive casbias refcas vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short, long pfets lack headroom
xld2 drive mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrz drive zero vss sky130_fd_pr__res_high_po_0p35 l=6 $ 6.9 kOhm sets the crossover
xcz zero vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=6 $ 4.9 pF, zero near 4.7 MHz
cwdrive drive vss 10f
cwfb fb vss 10f

* GATE DRIVE
* The pass gate hangs on its own 1:12 diode to vdd, so it follows vdd without a hold capacitor.
* Xfold turns the drive node, which follows vdd, into a current that the sink mirror copies.
xfold sinkgate drive vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 25 uA at 3 mA
xsd sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink sinkdrain sinkgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:13
xcas gate casbias sinkdrain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ hides the sink output conductance from the gate
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=50 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:12 of the pass, keeps the gate pole above the crossover
cwgate gate vss 50f
cwsink sinkgate vss 10f

* PASS DEVICE
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=600 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion up to 4 mA with 0.21 V across at ss_cold

* FEEDBACK DIVIDER
xrtop vreg fb vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kOhm, low enough to hide the input capacitance
xrbot fb vss vss sky130_fd_pr__res_high_po_0p35 l=20
xcff vreg fb sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, lead near 9 MHz

* RIPPLE CANCELLER
* Mc draws back the ripple current that the pass device leaks, biased from a 1:150 replica so it tracks load.
* The short coupling corner near 8 MHz gives its gate a phase lead that also cancels the leak through
* the pass gate-drain capacitance, and leaves no slow bias node in the load response.
xrep nrep gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrb nrep ncanc vss sky130_fd_pr__res_high_po_0p35 l=1 $ 2 kOhm
xcc vdd ncanc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.5 pF
xmc vreg ncanc vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.5 x replica, tuned at 1.5 to 4 mA

* LIGHT-LOAD BLEED
* The gate pole falls with load, so below about 1 mA a bleed keeps the pass current near 0.8 mA.
* The bleed is the excess of ibias over a copy of the replica current, filtered near 200 kHz so it
* stays out of the loop dynamics, and it is off at the ring load.
xbsrc bleedsum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1
xbsub bleedsum nrep vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to ibias at 1 mA of pass current
xbd bleedsum bleedsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbl bleedsum bleedgate vss sky130_fd_pr__res_high_po_0p35 l=500
xcbl vss bleedgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed vreg bleedgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=200 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200:1

* DECOUPLING
xdec vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=440 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 330 pF, 44000 um2; 250 pF left the ripple jitter at 25.3 ps at ss_cold
cwreg vreg vss 100f
.ends ldo
