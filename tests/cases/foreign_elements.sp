* Block netlists for the kit-element test: one subcircuit of kit devices, kit cells, a project
* cell and wire loads alone, and one with a foreign element of each kind on the lines marked
* "foreign".
.subckt clean vdd vss a y
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ kit device
xr1 a mid vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ kit resistor, body on vss
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xi1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
xsub vdd vss a y leaf
cwy y vss 2f
cwmid mid vss 0.5f
.ends clean

.subckt leaf vdd vss a y
cwa a vss 1f
.ends leaf

.subckt dirty vdd vss a y
rg a mid 100k $ foreign
c1 mid vss 1p $ foreign
cwbad mid vss vdd 1f $ foreign
lx mid y 1n $ foreign
vb mid vss 0.8 $ foreign
e1 y vss a vss 10 $ foreign
b1 y vss v=v(a) $ foreign
m1 y a vss vss nmos $ foreign
xn y a vss vss nokit__nfet w=1 l=1 $ foreign
xi a vss vss vdd y sky130_fd_sc_hd__inv_1 $ foreign
xleaf vdd vss a leaf $ foreign
.ends dirty
