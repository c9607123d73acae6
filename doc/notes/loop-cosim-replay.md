# Loop: time reversals of the co-simulation and the logic replay

As we read d_cosim's source and our trials, d_cosim runs Icarus forward to each time point that ngspice accepts. When the logic answers an input with a new output, d_cosim cuts the step back to just after that output. If ngspice then rejects the shorter step and tries an earlier time, Icarus is already past it. The shim prints `Error: time reversal (A->B) in Icarus Shim VPI!` and waits until ngspice catches up, so the logic has taken an input that the accepted solution may place elsewhere. The old guard failed a run on any line starting with "error", so every run with a reversal was void.

## Guard

`loopdeck.ngspice()` now counts the shim's reversal lines instead of failing on them. Each count and the deepest reversal (A - B) are kept in the run's `Cost` (`reversals`, `reversal_ps`) and logged. Every other error line still fails the run, and so does a reversal line whose times cannot be read.

The run then counts only if `replay.check` gives no difference. It replays the logic alone in Icarus on the run's saved inputs and compares it with the outputs that the run applied:

- Each input is digitised at vdd/2 as adc_bridge sees it, at the first saved point past the threshold plus the bridge's delay (1 ps in the benches), and rounded to the 1 ps timescale.
- The logic is built with the run's parameters and driven with those changes in a generated testbench. It records every change of the compared outputs.
- The applied outputs are read at the middle of every half period of the reference and 1 ps before every reference edge. An instant within 100 ps of a vdd/2 crossing of any applied output is skipped, which covers the co-simulation delay and the dac_bridge's 60 ps edge.
- An applied level above 3/4 vdd reads 1, one below 1/4 vdd reads 0, and anything between is a difference.
- A difference is a run of consecutive instants at which any output disagrees. The first one is given as a sentence with its time and values.

A missing or extra vector, vectors of unequal length, a value that is not finite, a time vector that does not increase, no instant to compare at, an Icarus error and a record that cannot be read all raise `ReplayFailed`.

## Test deck

`tests/cases/cosim_reversal.sp` runs `loop_logic` in d_cosim from a 50 MHz pulse reference and a sign pattern, with a 697 MHz sine into clamping diodes and a tank beside it to keep ngspice rejecting steps. No circuit of the design is in it. In our trials with 1 ps input bridges no reversal was printed, because each event then lands 1 ps after an accepted point and no retried step goes back past it. The deck's bridges therefore wait 25 ps and the logic answers after 1 ps.

| Run (build/replay_tests/test_reversals_are_counted_and0) | Reversals | Deepest | Instants | Differences |
| --- | --- | --- | --- | --- |
| replayed with the deck's GAIN_INIT (45000000) | 19 | 10.9 ps | 34 | 0 |
| replayed with the default GAIN_INIT | 19 | 10.9 ps | 34 | 4 |

The second row shows that the comparison sees the logic's codes. It reports its first difference at 17.028 ns on c1.

## Open

- The settling and transistor benches do not call the replay yet, and no loop run has been made with it. Until they print `cosim_reversals` and `replay_differences`, lock_settling and the transistor rows still have no guarded figure.
- The 84 to 95 reversals of the earlier settling runs came with the behavioural divider inside the co-simulation, whose window answers hundreds of picoseconds after its inputs. A deck whose logic answers only at its input events may print none with 1 ps bridges, but the replay is run either way.

## Logic lost in a checkout with capitals in its path

A sign-off run from a clone under `/tmp/ci.PszM` locked neither loop bench at any corner. ngspice printed `/tmp/ci.pszm/.../loop_progress.vvp: Unable to open input file` and ran on with no logic, so the DTC took code 0 on every cycle and the moduli stayed at their reset. ngspice lowercases the `.model` line, and the `d_cosim` model named the logic by its absolute path. The replay guard caught it in both benches (1 difference, the first at 7.0 ns in the transistor run), and both benches failed as they should. The decks now name the logic relative to the run folder, where ngspice runs, as the replay test's deck already did.
