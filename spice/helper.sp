.subckt helper vdd vss refd win en ibias icp

* INPUT TIMING
* refd_d and win_d lag their inputs by about the narrowest pulse the switch
* drivers pass, which moves both pump boundaries onto the window's edges
* instead of leaving a dead zone just outside them.
xdlr0 refd vss vss vdd vdd refd_d sky130_fd_sc_hd__clkdlybuf4s25_1
xdlw0 win vss vss vdd vdd win_d sky130_fd_sc_hd__clkdlybuf4s25_1
xinvr refd_d vss vss vdd vdd refd_d_b sky130_fd_sc_hd__inv_1
xinvw win vss vss vdd vdd win_b sky130_fd_sc_hd__inv_1
xinve en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1

* RESET DELAYS
* refd_late holds the late flag, and so the up register's reset, well past the
* removal time of the up register after a late refd edge, so that edge can never set it.
xdlr1 refd_d vss vss vdd vdd refd_mid sky130_fd_sc_hd__dlygate4sd3_1
xdlr2 refd_mid vss vss vdd vdd refd_late sky130_fd_sc_hd__dlygate4sd3_1
* win_late keeps the up register in reset after the window closes until the
* late flag has risen, so a refd edge just after the window cannot pump up.
xdlw1 win_d vss vss vdd vdd win_late sky130_fd_sc_hd__dlygate4sd3_1

* EARLY EDGE
xnru win_d win_late late en_b vss vss vdd vdd up_reset_b sky130_fd_sc_hd__nor4_1
xffu refd vdd up_reset_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1

* LATE EDGE
* The late flag samples refd_d_b when the window closes, so a refd edge inside
* the window leaves it clear and the pump sees no reset glitch.
xnrl refd_late en_b vss vss vdd vdd late_reset_b sky130_fd_sc_hd__nor2_1
xffl win_b refd_d_b late_reset_b vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1

* REFD SEEN
* A register like the late flag, so the down pulse ends one clock-to-output
* after refd_d, as it starts one clock-to-output after the window closes.
xndr refd_d_b refd_late vss vss vdd vdd seen_reset_b sky130_fd_sc_hd__nand2_1
xffs refd_d vdd seen_reset_b vss vss vdd vdd seen sky130_fd_sc_hd__dfrtp_1

* SWITCH DRIVERS
* Cross-coupled gates make each steering pair break before make, so icp never
* connects to a dump node through both switches.
xinvu up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1
xnupm up up_dump_g vss vss vdd vdd up_main_g sky130_fd_sc_hd__nand2_1
xnupd up_b up_main_g vss vss vdd vdd up_dump_g sky130_fd_sc_hd__nand2_1
xand seen late vss vss vdd vdd dn sky130_fd_sc_hd__and2b_1
xinvd dn vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_1
xndnm dn_b dn_dump_g vss vss vdd vdd dn_main_g sky130_fd_sc_hd__nor2_1
xndnd dn dn_main_g vss vss vdd vdd dn_dump_g sky130_fd_sc_hd__nor2_1

* PUMP BIAS
xmd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt puts ibias near 1 V at 10 uA, long for matching
xmr nref ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy for the sink
xmnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low overdrive for headroom at icp 0.4 V

* UP SOURCE
* The source always runs, into icp or into a diode near mid-range, so its
* drain swings little and no charge is shared with icp at each edge.
xmsu src_up ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the diode
xmwu icp up_main_g src_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little injection
xmxu dump_up up_dump_g src_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the main switch
xmku dump_up dump_up vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.75 V at 10 uA, near mid-range

* DOWN SINK
xmsd src_dn nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the sink diode
xmwd icp dn_main_g src_dn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, for little injection
xmxd dump_dn dn_dump_g src_dn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the main switch
xmkd dump_dn dump_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.75 V at 10 uA, near mid-range

* WIRE LOADS
cwup up_main_g vss 2f
cwdn dn_main_g vss 2f
cwsu src_up vss 1f
cwsd src_dn vss 1f
cwic icp vss 5f
cwib ibias vss 10f
cwrd refd_d vss 2f
cwwd win_d vss 2f
cwlt late vss 2f
.ends helper
