# Logic: the code path at the slow corner

The first residue modulator formed (1 - r) x K x RECIP in one reference cycle, and the gain trim ran the loop replica, the step and the saturating add of K in series. A quick estimate (yosys `synth` and ABC on the sky130_fd_sc_hd ss, -40 C, 1.60 V Liberty, then OpenSTA, with no placement, sizing or repair) gave -9.5 ns of slack against the 20 ns period. With Booth multipliers (`synth -booth`) and a delay target for ABC the same design came to 0.0 ns, still with no margin for the 5% derate.

The modulator now registers (1 - r) x RECIP a cycle ahead, keeps 1 - r as its state so that no subtraction comes before the multiplier, and adds the carried fraction as an addend of the K multiplier. The trim registers the step for one cycle and writes the replica's update as one multi-operand sum. The Booth estimate now gives +1.4 ns on the worst path (the code) at that corner and +3.4 ns at ss, 100 C, 1.60 V. These are estimates, and the placed and routed flow decides the slack.
