* FLOPS
* True single-phase clock flops whose first stage carries the logic, so q
* takes the complement of the function on the active clock edge. In the
* first stage the clock device sits next to x, because an input that moves
* while the clock blocks the stage must not share the stack's charge onto x.
* While the clock is high, a weak keeper holds x low if y has stayed high.
* Cell 2's clock stays high for several VCO periods, and without it x
* drifted up at ff_hot and 450 MHz and cell 2 counted a cycle that never
* came. Its long device is gated by vdd, to keep load off y and ck.

.subckt divider_flop_ao ck a b c q vdd vss
* q <= NOT(a OR (b AND c)) on the rising ck
xp2 n2 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack, pulls up within half a period
xp3 n1 b n2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4 n1 c n2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ x drives one gate
xn2 x b n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
xn3 n3 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwx x vss 0.5f
xp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge only
xn4 y x n4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ y falls before the output stage can dip
xn5 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cwy y vss 0.5f
xk1 x y k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ x keeper, minimum gates on y and ck
xk2 k1 ck k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3 k2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the keeper weak, so y still wins at the edge
xp6 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives about 8 fF
xn6 q y n5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn7 n5 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends divider_flop_ao

.subckt divider_flop_nor2 ck a b q vdd vss
* q <= NOT(a OR b) on the rising ck
xp2 n2 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack
xp3 n1 b n2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ x drives one gate
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwx x vss 0.5f
xp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge only
xn4 y x n4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn5 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cwy y vss 0.5f
xk1 x y k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ x keeper, minimum gates on y and ck
xk2 k1 ck k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3 k2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the keeper weak, so y still wins at the edge
xp6 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ same output stage as above
xn6 q y n5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn7 n5 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends divider_flop_nor2

.subckt divider_flop_inv ck a q vdd vss
* q <= NOT a on the rising ck
xp2 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack
xp1 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ x drives one gate
cwx x vss 0.5f
xp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge only
xn4 y x n4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn5 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cwy y vss 0.5f
xk1 x y k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ x keeper, minimum gates on y and ck
xk2 k1 ck k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3 k2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the keeper weak, so y still wins at the edge
xp6 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ same output stage as above
xn6 q y n5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn7 n5 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends divider_flop_inv

.subckt divider_flop_open ck a b c q vdd vss
* q <= NOT(a AND b AND c) on the falling ck, the dual of the flops above
xn1 x ck n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four-high stack, pulls down within half a period
xn2 n1 a n2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n2 b n3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n3 c vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x drives one gate
xp2 x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 x c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwx x vss 0.5f
xn5 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ discharge only
xp4 y x n4 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp5 n4 ck vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwy y vss 0.5f
xn6 q y vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ arms the window gate well inside half a period at 1.1 GHz
xp6 q y n5 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only resets within the cycle
xp7 n5 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends divider_flop_open

.subckt divider vdd vss ckp ckn m0 m1 m2 out win

* CLOCK INPUTS
* The counter and the arming flop run on ckn. ckp only forms the window,
* so its inv_2 drives nothing but the window gate.
xinput_p ckp vss vss vdd vdd ckp_bar sky130_fd_sc_hd__inv_2
xinput_n ckn vss vss vdd vdd ckn_bar sky130_fd_sc_hd__inv_2
cwckp_bar ckp_bar vss 1f
cwckn_bar ckn_bar vss 2f

xp_clock0 clock0 ckn_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two flops, about 18 fF
xn_clock0 clock0 ckn_bar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwclock0 clock0 vss 4f

* CELL 0
* The swallow of each cell is its flag AND its modulus bit, formed inside
* the state flop.
xstate0 clock0 q0 flag0 mod0 q0 vdd vss divider_flop_ao
xflag0 clock0 q0_bar flag1_bar flag0 vdd vss divider_flop_nor2
cwq0 q0 vss 1f
cwflag0 flag0 vss 1f

xp_q0_bar q0_bar q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clock1 driver and two flop inputs
xn_q0_bar q0_bar q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwq0_bar q0_bar vss 1f
xp_clock1 clock1 q0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ two flops, about 16 fF
xn_clock1 clock1 q0_bar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cwclock1 clock1 vss 3f

* CELL 1
xstate1 clock1 q1 flag1 mod1 q1 vdd vss divider_flop_ao
xflag1 clock1 q1_bar flag2_bar flag1 vdd vss divider_flop_nor2
cwq1 q1 vss 1f
cwflag1 flag1 vss 1f

xp_q1_bar q1_bar q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clock2 driver and one flop input
xn_q1_bar q1_bar q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwq1_bar q1_bar vss 1f
xp_clock2 clock2 q1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ two flops, about 16 fF
xn_clock2 clock2 q1_bar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cwclock2 clock2 vss 3f

xp_flag1_bar flag1_bar flag1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one flop input
xn_flag1_bar flag1_bar flag1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwflag1_bar flag1_bar vss 1f

* CELL 2
* The last cell's flag input is tied high, so its flag is q2 a cycle late.
xstate2 clock2 q2 flag2 mod2 q2 vdd vss divider_flop_ao
xflag2 clock2 q2_bar flag2 vdd vss divider_flop_inv
cwq2 q2 vss 1f
cwflag2 flag2 vss 1f

xp_q2_bar q2_bar q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ out and tick drivers
xn_q2_bar q2_bar q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwq2_bar q2_bar vss 1f

xp_flag2_bar flag2_bar flag2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one flop input
xn_flag2_bar flag2_bar flag2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwflag2_bar flag2_bar vss 1f

* OUTPUT AND MODULUS REGISTER
* The register takes the modulus on the rising q2 edge, which follows the
* VCO edge that arms the window. The cells read their bits from four VCO cycles after it
* until one cycle before the next, so this modulus sets the count from this
* window to the next.
xp_out out q2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ flop clock pin and 20 fF
xn_out out q2_bar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cwout out vss 3f
xp_tick tick q2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three kit clock pins
xn_tick tick q2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwtick tick vss 2f

xmodulus0 tick m0 vss vss vdd vdd mod0 sky130_fd_sc_hd__dfxtp_1
xmodulus1 tick m1 vss vss vdd vdd mod1 sky130_fd_sc_hd__dfxtp_1
xmodulus2 tick m2 vss vss vdd vdd mod2 sky130_fd_sc_hd__dfxtp_1
cwmod0 mod0 vss 2f
cwmod1 mod1 vss 2f
cwmod2 mod2 vss 2f

* WINDOW
* ready is high when cells 1 and 2 will both rise on the next q0 edge. The
* arming flop thus fires on the VCO edge that raises q2, without waiting
* for the ripple through the chain.
xlate1 flag1 mod1 q1 vss vss vdd vdd late1 sky130_fd_sc_hd__a21o_1
xlate2 flag2 mod2 q2 vss vss vdd vdd late2 sky130_fd_sc_hd__a21o_1
xready late1 late2 vss vss vdd vdd ready sky130_fd_sc_hd__nor2_1
xswallow0 flag0 mod0 vss vss vdd vdd swallow0_bar sky130_fd_sc_hd__nand2_1
cwlate1 late1 vss 1f
cwlate2 late2 vss 1f
cwready ready vss 1f
cwswallow0_bar swallow0_bar vss 1f

* The arming flop fires on the ckn edge at which q2 rises, half a period
* before the ckp edge that opens the window, and clears on the next ckn edge.
* Both window edges then come from ckp through its inv_2 and the gate alone,
* because a flop in that path delays the window by most of an eighth of a
* period at 700 MHz.
xarm ckn_bar q0_bar swallow0_bar ready armed_bar vdd vss divider_flop_open
cwarmed_bar armed_bar vss 1f

* win is ckp high while armed. armed_bar settles in the half period before
* each ckp edge, so the gate never sees both inputs move together.
xp_win1 n_win armed_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair into about 22 fF
xp_win2 win ckp_bar n_win vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ next to win, so n_win is charged before ckp_bar falls
xn_win1 win ckp_bar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_win2 win armed_bar vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds win low only
cwwin win vss 3f
.ends divider
