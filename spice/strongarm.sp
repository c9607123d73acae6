.subckt strongarm vdd vss clk inp inn out

* EVALUATION DELAY
* Evaluation waits about 0.6 ns after clk, so the sampler's hold is over at every corner. The
* sampler holds back its charge pulse until this decision and its kick-back are done.
xd1 clk vss vss vdd vdd ck1 sky130_fd_sc_hd__clkdlybuf4s50_1
xd2 ck1 vss vss vdd vdd ck2 sky130_fd_sc_hd__clkdlybuf4s15_1
xd3 ck2 vss vss vdd vdd ck3 sky130_fd_sc_hd__inv_2
xd4 ck3 vss vss vdd vdd cke sky130_fd_sc_hd__inv_4                                    $ drives the tail and four reset gates
cwck cke vss 2f

* LATCH
xm0 tail cke vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ wide tail for a fast first phase
xm1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ 1.8 um2 pair, about 4 mV offset sigma
xm2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ 1.8 um2 pair
xm3 outm outp dp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ regeneration gm against the output load
xm4 outp outm dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ regeneration gm
xm5 outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ restores the winning side
xm6 outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ restores the winning side
xm7 outm cke vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ reset, 10 ns available
xm8 outp cke vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ reset
xm9 dp cke vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ reset
xm10 dn cke vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ reset
cwop outp vss 1f
cwom outm vss 1f

* SR LATCH
* Equal inverters isolate the latch nodes from the NOR inputs, whose load would otherwise
* depend on the stored state and pull small decisions toward the previous one
xim outm vss vss vdd vdd setq sky130_fd_sc_hd__inv_1
xip outp vss vss vdd vdd rstq sky130_fd_sc_hd__inv_1
xsr1 rstq qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xsr2 setq q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
xob q vss vss vdd vdd out sky130_fd_sc_hd__buf_2                                     $ drives the logic's flip-flop

.ends
