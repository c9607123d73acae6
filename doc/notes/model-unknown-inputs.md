# Model: unknown inputs at time zero

The first step run never left time zero in Icarus. The regulator model's `ready` is unknown until the bias model's first assignment, so the ring saw `running != local_running` as unknown. The guard before its wait then read as false, the ring skipped the wait, and it looped at time zero for ever. The same held for a filter preset that came from a logic output before reset.

Every wait condition and guard on a logic input now uses the case equality operators (`!==`, `=== 1'b1`), which are never unknown, and the block checks start the models with unknown and static inputs.
