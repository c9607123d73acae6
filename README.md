# skystrobe

skystrobe is clock IP for a DRAM interface PHY on SKY130 at 1.8 V. It is a fractional-N sampling PLL that gives 450 to 700 MHz in eight ring phases from a 50 MHz reference. A constant-slope DTC delays each reference edge by the fractional residue before the edge samples a buffered ring phase, so the sampling detector sees the VCO phase with no 1/N in its gain. A sign-LMS loop in the logic trims the DTC gain word from the sign of every held sample.

```
 ref 50 MHz --> DTC --> sampler: T&H -> Gm -> pulser --> filter --> vctrl
                 ^ code      ^ window  | held            |     |
                 |           |         v                 |     +--> vflags (edge_lo, edge_hi)
   logic <- sign +- StrongARM          regulator --> ring (4 stages, 64 bands)
   | | | |                                            | p0..p3, n0..n3
   | | | +- band -------------------------------------+
   | | +- modulus --> divider (3 x TSPC 2/3) <- n3/p3 +
   | |                  +- out --> band counter       output buffers --> PHY
   | +- enable --> helper (PFD + pump outside the window)
   +- APB3 registers (channel, reciprocal, control, status, band, gain word)
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, and `spice/pll_core.sp` wires them with the kit buffers that carry the logic's outputs. The logic is synthesisable SystemVerilog in `rtl/`: the start-up sequencer, band search on a count of the divider output, the residue modulator, the gear-shifted gain trim, lock and loss-of-lock detection and the APB3 register block. It acts in the transistor decks through ngspice's `d_cosim` on Icarus. `model/` holds real-number SystemVerilog models of every block, the fit that measures them at a corner, and the linear phase-domain model `model/loop.py`. `sw/` holds the C bring-up driver, which runs against the RTL and the models under Verilator. `doc/interfaces.md` gives the ports and loop timing, `doc/logic.md` the registers and the sequencer, `doc/model.md` the models, and `doc/design_review.rst` the review findings and what covers each.

## Results

The figures below come from `.ci/run` on a clean clone of commit 8371f97, which took 35 minutes on an 8-core host about 2.2 times faster than that of the later run below. `signoff run signoff/skystrobe.toml` spent 26 minutes on the spec checks and 9 on the three planted faults, which were all caught, and `signoff run signoff/dtc.toml` ran on two cores beside those faults. The loop configuration's verdict was `SIGNOFF OPEN`, with every failed row on `signoff/pending`, and so was the DTC configuration's. The sampler's gate-line resistors then became the kit's, and the rows of the benches that hold the sampler (detector, ref_spur, loop, settle and model) give the reruns of those benches at every corner, in the note on those resistors (build/i19). A later `.ci/run` on a clean clone of 4249195 ran on a host about 2.2 times slower. It took 86 minutes and failed, because all six loop runs stopped at their 30-minute bound. The loop decks then kept ngspice's trtol of 7, and the loop benches of a corner came to share one set of presets and one model fit. `.ci/run` on a clean clone of eaddd21, on the slower host, took 80 minutes, over the 75 allowed, and passed: both configurations gave `SIGNOFF OPEN` with every failed row on `signoff/pending`, the three planted faults were caught and `make test` passed. The CI run of b04948e, the same code with documents changed, failed after 81 minutes, most likely on a loop run past its bound. The model fit's sampler decks then took a 28 ps step and the settling deck a 20 ps step, and the loop and settling benches' time-out became 45 minutes, with their 30-minute budget printed by `.ci/run` and kept on `signoff/pending` (note on the loop phase's throughput). `.ci/run` on a clean clone of 51d565e, on the slower host, took 75.3 minutes by the clock around it (`ci_minutes` printed 75, rounded down), over the 75 allowed by 0.3, and passed: both configurations gave `SIGNOFF OPEN` with every failed row on `signoff/pending`, the three planted faults were caught (22 minutes) and `make test` passed (465 tests). The loop, settling and model rows give that run's figures (note on the CI run time). The figures of the loop configuration are from the schematic (transistors, junction areas and estimated wire loads), and the model figures are from the real-number model fitted to those schematics at the corner. The DTC is drawn, and only its own configuration simulates its extracted layout (the table after this one). The limits are the specification's, or the plan's for the detector, divider, edge-flag and bias rows. The worst column gives the figure at the corner that comes closest to its limit.

| Figure | Bench | Source | Worst (corner) | Over tt, ss_cold, ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency, band 63 at 0.45 V (MHz) | vco | schematic | 330.7 (ff_hot) | 194.0 to 330.7 | 450 or less |
| Highest frequency, band 0 at 1.15 V (MHz) | vco | schematic | 816.0 (ss_cold) | 816.0 to 985.0 | 700 or more |
| Worst adjacent band overlap (%) | vco | schematic | 6.40 (ss_cold) | 6.40 to 11.53 | 5 or more |
| Jitter with 10 mV, 10 MHz on vdd, peak-to-peak (ps) | ripple | schematic | 24.6 (ss_cold) | 8.49 to 24.6 | 25 or less |
| Quarter-period spacing at 700 MHz, 30 mismatch samples (ps) | quadrature | schematic | 349.6 (tt) | 349.6 to 362.5 | 345.1 to 369.1 |
| Reference spur at 700 MHz (dBc) | ref_spur | schematic | -71.4 (ff_hot) | -81.1 to -71.4 | -35 or less |
| DTC range over 128 codes (ns) | dtc | schematic | 2.942 (ff_hot) | 2.942 to 4.503 | 2.22 or more |
| Loop locks after a 5% phase step, ten cycles of the whole top | loop | schematic | locked at every corner | | locked |
| Settling run locks (16-cycle rule), cycles run | settle | schematic | locked at every corner | 23, 29, 23 | locked, 38 at most |
| Power in lock, 696.9 MHz (mW) | loop | schematic | 7.63 (tt) | 7.63, 6.07, 9.97 | 22 or less at tt |
| Model against transistors, step_error_pct (%) | loop | model and schematic | 49.3 (tt), missed | 49.3, 13.4, 34.4 | 20 or less |
| Closed-loop bandwidth over 450, 575, 700 MHz (MHz) | model | model | 1.25 (ss_cold) | 2.14 to 2.37, 1.25 to 2.13, 2.49 to 2.52 | 1 to 4 |
| Closed-loop peaking (dB) | model | model | 0.96 (ss_cold) | 0.77, 0.96, 0.80 | 2 or less |
| Worst fractional spur after calibration from K's reset value (dBc) | model | model | -39.0 (tt) | -39.0, -44.3, -46.0 | -35 or less |
| Cold starts by the C driver that lock (of 6) | model | model | 6 | 6, 6, 6 | every one |
| Loop settles from a 5% early and a 5% late start | model | model | both | both at every corner | both |
| Logic bench cases and failures | logic | RTL and models | 10 cases, 0 failures | | 6 or more, 0 |
| Unknown outputs after reset | logic | RTL (Icarus) | 0 | | 0 |
| Detector linear range, window centred, an eighth early or late, at 450 MHz (% of period) | detector | schematic | 10.37, 7.33, 7.32, 8.69 | | 6 or more |
| Detector charge gain (fC/ps) | detector | schematic | 0.0257 (ff_hot) | 0.0257 to 0.0283 | 0.022 to 0.034 |
| Detector charge zero (% of period) | detector | schematic | -1.64 (ss_cold) | -1.64 to +1.44 | within 2.5 |
| Window centre from the sampled edge, worst of 450 and 700 MHz (% of period) | divider | schematic | 6.03 (ff_hot) | 1.83 to 6.03 | 12.5 or less |
| Count errors, on the ring and at 1.1 GHz | divider, divider_speed | schematic | 0 | | 0 |
| Edge flag trips, low and high (V) | vflags | schematic | 0.454 (tt), 1.139 (ff_hot) | 0.446 to 0.454, 1.139 to 1.161 | 0.43 to 0.47, 1.13 to 1.17 |
| Bias reference, 30 mismatch samples (V) | bias | schematic | 0.761 (tt) | 0.743 to 0.761 | 0.7275 to 0.7725 |

The transistor run (`loop`) is ten reference cycles of the whole top after a phase step of 5% of a period, started in lock from the bench's own presets. The window held the DTC edge, the count equalled the modulus and the helper stayed silent on every cycle at every corner, every pulse charged the filter the way that reduces its error, and there was no co-simulation reversal and no replay difference. The loop locks on band 7 at 0.800 V at tt, band 2 at 0.785 V at ss_cold and band 13 at 0.845 V at ff_hot. `model_agreement` fits the model's own cycle equations to the ten cycles with the proportional gain and the kick's time constant free. It is met at ss_cold and missed at tt and ff_hot, and it stays on `signoff/pending` with the attempts in the note on the loop's transistor run. These figures are from the loop decks at ngspice's default trtol of 7, the tolerance of the decks that set the presets, which XSPICE had lowered to 1 (note on the loop decks' truncation tolerance). With the model fit's sampler decks at 28 ps, `model_agreement` moved from 51.5, 12.4 and 35.4% to 49.3, 13.4 and 34.4% (schematic, CI run of 51d565e), and the lock, power and settling figures moved by less than their printed digits. The settling run (`settle`) keeps every block but the ring and divider as transistors, at a 20 ps maximum step, and stopped at lock at every corner. In the CI run of 51d565e, on a spell when the host ran about a quarter slower than in the run of eaddd21, the transistor runs took 26.9, 29.7 and 26.1 minutes at tt, ss_cold and ff_hot and the settling runs 22.7, 26.8 and 20.5, of which 8.9, 10.6 and 7.7 were the wait for the presets, so every run kept its 30-minute budget, the transistor run at ss_cold by 0.3 minutes. Both budgets stay on `signoff/pending`. The note on the two loop runs gives the attempts and minutes of both benches. The transistor run at tt with the loop decks at trtol 7 (build/x7/loop_tt) is drawn below (schematic): vctrl, and the sampled error of each cycle, which the DTC's shaped quantization moves by up to 2.3% of the period from cycle to cycle.

![Transistor run at tt](doc/plots/lock_tt.png)

The quadrature row and the bias rows hold every one of their 30 fixed-seed samples at tt. The ripple row is met at ss_cold by 0.4 ps, after the regulator's decoupling grew to 330 pF. The reference spur is read from a 50 MHz tone of a few tens of microvolts on vctrl, which the bench resolves only to within about 25 dB, so its margin is the figure that matters.

### The drawn DTC

`layout/dtc.tcl` places the kit's device generators in Magic and wires them, `make layout` writes the GDS and the project's own extraction (capacitance only, with parallel unit transistors merged into one instance each), and `signoff/dtc.toml` signs the block off as an analog block on that netlist. The layout is drawn below. The 529 lvt unit cells of the DAC, the ramp source and the biases share one common-centroid array with a ring of dummies, and grounded shields run beside vth, dac, cs and qs.

| Figure | Source | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| DTC range over 128 codes (ns) | extracted | 4.121 | none printed | 3.348 | 2.22 or more |
| INL (% of range) | extracted | 0.85 | | 0.47 | plan: 0.3 or less |
| Delay at code 0 (ns) | extracted | 3.68 | | 2.78 | |
| Area (um2) | layout | 44,612 | | | |
| DRC (KLayout deck and Magic's full rules), LVS, extraction | layout | clean, match, done | | | |

![DTC layout](doc/plots/dtc_layout.png)

The DRC, LVS and extraction verdicts and the missing range at ss_cold are from the CI run above. The range, INL and delay figures are from the runs in the notes on the DTC layout, which that run did not change. With real wiring the comparator and the reference-edge gates are slower, so the first code fires 3.7 ns after the reference at tt against 1.3 ns in the schematic. At ss_cold the last codes then fire after the reference's high time, and the bench prints no range there. The layout's INL is 0.85% of range at tt and 0.47% at ff_hot, against the plan's 0.3%, and with the extracted netlist the model's fit stopped on a delay that does not rise with every code. The benches of the loop configuration therefore still simulate the DTC's schematic, which no longer carries estimated wire loads because LVS refuses ideal capacitors. Both items are on `signoff/pending`, and the two DTC layout notes give the runs.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints.

## Use

The project needs the sign-off command `signoff`, ngspice 45 with KLU and `d_cosim`, Icarus Verilog, Verilator, Magic and the SKY130 kit under `$PDK_ROOT`. `make tools` names any that is missing. `signoff`'s last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. The Python packages go into a local `.venv` on first use.

The project's own tests (the measurement code, the models and their driver, the logic's self-checking testbenches, and a check that every block netlist holds only kit devices, kit cells, the project's subcircuits and `cw*` wire loads) run with:

    make test

The main job runs both loop benches at tt side by side (the transistor run and the settling run, up to six processes), shows their progress as they go, and draws the transistor run's lock transient into `doc/plots/lock_tt.png`. Each bench keeps the 30-minute bound that sign-off gives it:

    make lock

Other entry points:

| Command | What it runs |
| --- | --- |
| `make lock-early` | the settling run at tt from a start 5% of a period early |
| `make signoff` | `signoff run signoff/skystrobe.toml`, every bench at every corner |
| `make layout` | the DTC's GDS and its extracted netlist, from `layout/dtc.tcl` |
| `signoff run signoff/dtc.toml` | the drawn DTC: DRC, LVS, extraction and its range at every corner |
| `signoff sim signoff/skystrobe.toml BENCH --corner tt` | one bench at one corner |
| `python3 model/cases.py PARAMS` | the model's cold starts and spur sweep on a fitted parameter set |
| `python3 model/start.py PARAMS --start-error -0.05` | the model loop from the preset state with a start error |
| `python3 model/loop.py PARAMS` | the linear loop's bandwidth and peaking |

`.ci/run` installs what it uses, builds the RTL, the models and the DTC layout, and runs `make test` beside `signoff run` on every configuration in `signoff/`. The DTC's configuration starts on two cores once the loop configuration's planted faults begin, because those leave most cores idle. CI then prints the tests' log, the pending list and its own minutes. Any failure fails the run.

## Layout of the project

| Path | Contents |
| --- | --- |
| `spice/` | one subcircuit a block, and the loop top `pll_core.sp` |
| `layout/` | the DTC's Magic layout script, its extraction and merge, and the layout plot |
| `rtl/` | sequencer, band counter, residue modulator, gain trim, register block and the logic top `pll_logic.sv` |
| `model/` | real-number block models, their fit, the loop's harnesses, `loop.py`, the spur analysis and the model cases |
| `sw/` | the C bring-up driver |
| `benches/` | ngspice decks for each block; the loop benches' entry `loop.py` with their presets (`presets.py`), transistor run (`transistor.py`), settling run (`settle.py`) and shared deck code (`loopdeck.py`); the measurement module `pllmeas.py`, the behavioural ring and divider, the `d_cosim` wrapper and the logic's replay guard (`replay.py`) |
| `signoff/` | the loop and DTC sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the models, the logic bench and reset test, RTL testbenches, planted faults and test cases |
| `doc/` | interfaces, logic, models, fit, design review, design notes and plots |
