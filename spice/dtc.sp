.subckt dtc vdd vss ref c0 c1 c2 c3 c4 c5 c6 ibias out

* BIAS INPUT
* Every current below is a whole number of 1 uA cells (lvt, w=1 l=1), so the
* DAC, the ramp and the threshold reference keep their ratios at every corner.
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 cells; lvt puts the pin at 1.2 V at tt, 0.96 V at ss_cold

* RAMP CURRENT
* Cascode gates sit at vss. The regular pfet needs 1.2 to 1.3 V of gate drive at
* 4 uA/um, which leaves the lvt cells at least 0.4 V at every corner and the
* output about 0.9 V of swing, so no cascode bias line is needed.
xmrs rs ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=90 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 90 uA, range = 127 x 3 uA x R x C / 90 uA
xmrc rx vss rs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA/um
xmon rx gon ramp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 40 mV drop at ff_hot, where the ramp stops near 0.7 V
xmdump rx gdump dac vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmon, so rx does not jump at release

* RAMP CAPACITOR AND HOLD
xcr ramp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.0 pF
xmh ramp rb dac vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 150 ohm in series with the load; a wider switch injects more charge and bends the line

* START-VOLTAGE DAC
* Binary currents of 3 uA per LSB are steered into the 800 ohm load while their
* code bit is low, and into vss while it is high, so the supply current does
* not depend on the code. The ramp current joins them in the load during the
* hold, which lifts the whole window by 72 mV at tt.
xms0 ds0 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 cells per LSB
xmc0 dx0 vss ds0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, 3 uA/um
xmd0 dx0 cb0 dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42 um per 3 uA
xmx0 dx0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1 ds1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1 dx1 vss ds1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 dx1 cb1 dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx1 dx1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 ds2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 dx2 vss ds2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 dx2 cb2 dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx2 dx2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3 ds3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3 dx3 vss ds3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 dx3 cb3 dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx3 dx3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4 ds4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 dx4 vss ds4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 dx4 cb4 dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx4 dx4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5 ds5 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=96 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc5 dx5 vss ds5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 dx5 cb5 dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx5 dx5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms6 ds6 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=192 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc6 dx6 vss ds6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 dx6 cb6 dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx6 dx6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrl0 dac vss vss sky130_fd_pr__res_high_po_1p41 l=12.7 $ four 3.2 kohm units in parallel, 800 ohm
xrl1 dac vss vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrl2 dac vss vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrl3 dac vss vss sky130_fd_pr__res_high_po_1p41 l=12.7

* CODE INVERTERS
xib0p cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ settle well inside the 10 ns hold
xib0n cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib1p cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib1n cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib2p cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2n cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib3p cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib3n cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib4p cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib4n cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib5p cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib5n cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib6p cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib6n cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* THRESHOLD REFERENCE
xmqs qs ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 18 uA x 22.4 kohm puts vth 10 LSB above the code-0 start
xmqc vth vss qs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.5 uA/um, near the DAC cascodes
xrq0 vth rq1 vss sky130_fd_pr__res_high_po_1p41 l=12.7 $ seven load units in series, so vth tracks the DAC window
xrq1 rq1 rq2 vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrq2 rq2 rq3 vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrq3 rq3 rq4 vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrq4 rq4 rq5 vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrq5 rq5 rq6 vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrq6 rq6 vss vss sky130_fd_pr__res_high_po_1p41 l=12.7
* The comparator's source node follows the ramp and kicks vth through xm2.
* 2 pF holds that to 0.2 mV; 0.3 pF let it bend the line by 0.4 LSB. The pfet
* runs in accumulation with its own well on vss, so vdd does not reach vth.
xcq vss vth vss vss sky130_fd_pr__pfet_01v8 w=10 l=12 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 pF

* COMPARATOR
* Three stages. The third copies half the second stage's pfet mirror against a
* sink of xml1 + xml2, which carry the tail current together, so it trips a few
* LSB past the mirror's balance by nearly the same amount at every corner. That
* offset adds to the 10 LSB margin of vth; a full-size copy trips at balance and
* gave 0.33 to 0.38 % INL from the first codes.
xmt cs ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 uA tail, 0.2 V left at ss_cold
xm1 o1 ramp cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate on the ramp; regular vt keeps it saturated down to the bottom of the window
xm2 o2 vth cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high overdrive for gain, short for speed
xml2 o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gain 2
xmn4 p4 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 p4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 uA at balance
xmp3 o3 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 o5 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmp4 against the 30 uA sink, see above
xmn5a o5 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink of I1 + I2, the tail current
xmn5b o5 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic1p cmpb o5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xic1n cmpb o5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xic2p cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the output NAND
xic2n cmp cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE EDGE
xir1p rb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the hold switch gate
xir1n rb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir2p r rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xir2n r rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RAMP STEERING
* The ramp charges while ref is high and the comparator has not tripped, so it
* stops just above vth and every hold starts from the same voltage. gdump lags
* gon by two gates, so rx is never left open at release.
xsd1p sx r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd2p sx cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd1n sx r sd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd2n sd cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsonp gon sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsonn gon sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsx1p sy sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsx1n sy sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsx2p gdump sy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsx2n gdump sy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
xo1p outb r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ out = cmp and r, so out falls a few gates after ref
xo2p outb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xo1n outb r so vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n so cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 fF of load in 90 ps (10 to 90 %) at tt
xo3n out outb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dtc
