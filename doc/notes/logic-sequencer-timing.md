# Logic: slow paths added with the sequencer

A quick timing estimate after the sequencer was added (yosys `synth -booth` and ABC on the sky130_fd_sc_hd ss, -40 C, 1.60 V Liberty, then OpenROAD `repair_design` and `repair_timing` with a nominal wire RC and no placement, 5% late derate) gave -3.2 ns against the 20 ns period. The worst path ran from K through the 28-bit difference with K's mark at the start of the gear, the settle compare and the next step, into the mark register itself.

The settle compare is now registered, a cycle behind K, which cannot matter against a gear of 4096 cycles. The next worst path, -1.6 ns, ran from the channel register through the accumulator's subtraction into the reciprocal multiplier. The multiplier now starts from a register that runs the accumulator one step ahead of the remainder. The same estimate then gave +0.04 ns on the worst path, the code product from K, which was already the critical path of the core. These are estimates that move by about 1 ns between synthesis runs, and the placed and routed flow decides the slack.
