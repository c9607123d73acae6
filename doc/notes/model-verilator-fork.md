# Model: waiting on a timer or an input change under Verilator

The first ring and bias models waited for the first of a timer and an input change with `fork ... join_any` followed by `disable fork`. Under Verilator a 32 us run of the models with static logic inputs took 1.19 s, 27 us of simulated time a second, and the profile put 84% of it in `VlProcess::disableFork`, which walks every process that the caller has ever forked.

The losing branch is now left to run out. A timer branch ends at its own time, which is never more than a reference period away, and a waiting branch ends at the next input change. The ring forks a timer only while a crossing is pending. The same run takes 0.15 s (221 us a second), and Icarus gives the same sampled errors to within 1e-17 s.
