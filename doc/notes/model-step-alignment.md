# Model: placing the ring phase for a step run

The first step runs sampled a first error of -18.8 ns instead of the requested 5 ps, and lost the window after about 30 cycles. Two faults were found in the run's own trace.

- The divider had counted ring edges since time zero, so its window was open when the run restarted it. The window never closed, and the first DTC edge was paired with a sampled edge of the previous division cycle. The models now stay unpowered through the logic's reset edge, so no window or pump acts before the state is placed.
- The ring kept the target that the divider had asked for before the phase was moved, found it far in the past and reported it at once. The divider took that report as the opening edge of the new cycle. Placing the phase now drops any pending target, and the divider asks again when it is restarted.

The step test now checks that cycle 0 carries the requested error to within 1 fs and that a step of 0.03 of a period appears in full on its own cycle, in either direction.
