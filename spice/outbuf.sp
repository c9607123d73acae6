.subckt outbuf vdd vreg vss in out

* INPUT STAGE ON VREG
xmp1 mid in vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 4 fF on the ring node, fanout 6
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the pfet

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
