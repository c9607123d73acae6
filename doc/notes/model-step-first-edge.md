# Model: step run with the step on the first edge

The first start runs asked the step run for no step from cycle 0 (`step_after` 0) and got no sample at all. The bench restarts the reference with `disable fork` once the stepped edges begin, and the process that places the loop state was forked in the same block. With `step_after` at 0 the restart came at the first falling reference edge, before the placement had run, so the bias never became ready and the DTC never fired.

The placement now runs in a process of its own, apart from the reference. A step run from cycle 0 reads the requested error on cycle 0, and the runs with a later step are unchanged (the step tests pass as before). The step test now also runs with `step_after` at 0.
