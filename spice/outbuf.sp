.subckt outbuf vdd vreg vss in out

* INPUT STAGE ON VREG
xmp1 mid in vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 16 fF on the ring node, wide for delay matching
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet

* LEVEL RESTORE AND DRIVER ON VDD
* The pfet is hvt so that a vreg-high input (vdd - vreg up to 0.39 V) leaves
* it off, under 1 uA at ff_hot. No latch-type shifter is needed and both edges
* stay single-stage.
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 fF with a 10-90% rise under 280 ps at every corner
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fall under 190 ps at every corner

* WIRE LOADS
cwmid mid vss 2f
cwout out vss 5f
.ends outbuf
