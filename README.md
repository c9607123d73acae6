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

The figures below come from `.ci/run` on a clean clone of commit c357a57, which took 76 minutes on this 8-core machine. `signoff run signoff/skystrobe.toml` spent 51 minutes on the spec checks and 22 on the three planted faults, which were all caught, and `signoff run signoff/dtc.toml` ran on two cores beside those faults. The note on CI's run time gives where the minutes go. The loop configuration's verdict was `SIGNOFF FAIL`, on the edge flags' high trip at ff_hot (see below the table), and the DTC configuration's was `SIGNOFF OPEN`, with its planted fault caught. The figures of the loop configuration are from the schematic (transistors, junction areas and estimated wire loads), and the model figures are from the real-number model fitted to those schematics at the corner. The DTC is drawn, and only its own configuration simulates its extracted layout (the last table). The limits are the specification's, or the plan's for the detector, divider, edge-flag and bias rows.

| Figure | Bench | Source | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Lowest frequency, band 63 at 0.45 V (MHz) | vco | schematic | 263.2 | 194.0 | 330.7 | 450 or less |
| Highest frequency, band 0 at 1.15 V (MHz) | vco | schematic | 932.5 | 816.0 | 985.0 | 700 or more |
| Worst adjacent band overlap (%) | vco | schematic | 9.36 | 6.40 | 11.53 | 5 or more |
| Jitter with 10 mV, 10 MHz on vdd, peak-to-peak (ps) | ripple | schematic | 13.05 | 24.60 | 8.49 | 25 or less |
| Quarter-period spacing at 700 MHz, 30 mismatch samples (ps) | quadrature | schematic | 349.6 to 362.5 | | | 345.1 to 369.1 |
| Reference spur at 700 MHz (dBc) | ref_spur | schematic | -76.3 | -82.9 | -71.4 | -35 or less |
| DTC range over 128 codes (ns) | dtc | schematic | 3.652 | 4.503 | 2.942 | 2.22 or more |
| Detector linear range, window centred (% of period) | detector | schematic | 11.6 | 10.4 | 10.6 | 6 or more |
| Detector linear range, window an eighth early or late (%) | detector | schematic | 8.47 | 7.32 | 7.58 | 6 or more |
| Detector linear range at 450 MHz (%) | detector | schematic | 8.96 | 9.52 | 8.69 | 6 or more |
| Detector charge gain (fC/ps) | detector | schematic | 0.0283 | 0.0267 | 0.0257 | 0.022 to 0.034 |
| Detector charge zero (% of period) | detector | schematic | +0.41 | -1.64 | +1.44 | within 2.5 |
| Window centre from the sampled edge, worst of 450 and 700 MHz (% of period) | divider | schematic | 4.38 | 1.83 | 6.03 | 12.5 or less |
| Count errors, on the ring and at 1.1 GHz | divider, divider_speed | schematic | 0 | 0 | 0 | 0 |
| Edge flag trips, low and high (V) | vflags | schematic | 0.450, 1.163 | 0.448, 1.160 | 0.442, 1.141 | 0.43 to 0.47, 1.13 to 1.17 |
| Bias reference, 30 mismatch samples (V) | bias | schematic | 0.743 to 0.761 | | | 0.7275 to 0.7725 |
| Closed-loop bandwidth over 450, 575, 700 MHz (MHz) | model | model | 3.14 to 3.22 | 1.21 to 2.37 | 2.33 to 2.49 | 1 to 4 |
| Closed-loop peaking (dB) | model | model | 0.58 | 0.94 | 0.81 | 2 or less |
| Worst fractional spur after calibration from K's reset value (dBc) | model | model | -38.2 | -48.4 | -43.3 | -35 or less |
| Cold starts by the C driver that lock (of 6) | model | model | 6 | 6 | 6 | every one |
| Loop settles from a 5% early and a 5% late start | model | model | both | both | both | both |
| Logic bench cases and failures | logic | RTL and models | 10 cases, 0 failures | | | 6 or more, 0 |
| Unknown outputs after reset | logic | RTL (Icarus) | 0 | | | 0 |

In that CI run the edge flags' high trip read 1.1286 V at ff_hot, under its 1.13 V bound, because the new bias reference left vreg 1.8% low there. The high tap was then raised a quarter unit, and the edge-flag figures above come from one `signoff sim` run of the vflags bench at each corner after that change (schematic). The note on the edge flags' high trip gives both sets.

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

With real wiring the comparator and the reference-edge gates are slower, so the first code fires 3.7 ns after the reference at tt against 1.3 ns in the schematic. At ss_cold the last codes then fire after the reference's high time, and the bench prints no range there. The layout's INL is 0.85% of range at tt and 0.47% at ff_hot, against the plan's 0.3%, and with the extracted netlist the model's fit stopped on a delay that does not rise with every code. The benches of the loop configuration therefore still simulate the DTC's schematic, which no longer carries estimated wire loads because LVS refuses ideal capacitors. Both items are on `signoff/pending`, and the two DTC layout notes give the runs.

The loop benches (`settle` and `loop`) need about an hour of ngspice a corner on one core, twice the 30 minutes that sign-off allows them, so in the sign-off run they stopped at that bound and their rows are open. We ran them once with the bound raised to 90 minutes in a copy of the configuration (run folders `build/main/settle-CORNER` and `build/main/loop-CORNER`, schematic), and the transistor run at ff_hot once more after a fix to its start (`build/main/loop2-ff_hot`). The note on the loop runs at the three corners gives the details.

| Figure | Bench | Source | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Settling run, worst sampled error of the last 32 cycles (% of period) | settle | schematic, read outside the bench | 1.77 | 3.03 | 2.75 | 5 or less |
| Transistor run, worst sampled error before the step (% of period) | loop | schematic | 5.75 | 5.05 | 3.66 | 5 or less |
| Transistor run, corrections of the wrong sign before the step | loop | schematic | 1 | 6 | 1 | 0 |
| Transistor run, window, count or helper misses | loop | schematic | 0 | 0 | 0 | 0 |
| Power in lock, 696.9 MHz (mW) | loop | schematic | 7.62 | 6.03 | 9.98 | 22 or less at tt |
| Model against transistors, step_error_pct (%) | loop | model and schematic | 441.6 | 20.6 | 36.1 | 20 or less |
| Whole bench (min) | settle, loop | | 78, 85 | 82, 85 | 70, 81 | 30 or less |

Every settling run was voided by the co-simulation's time-reversal errors, and the table gives what the bench's own lock rule read from the same data. The transistor run kept the window, the count and the helper clean on all 36 samples at every corner. At tt and ss_cold it crossed the 5% bound once before the step. At ff_hot it stayed within 3.66%, and its one correction of the wrong sign was +0.01% of the period. The first ff_hot run had its start placed half a period off, because the divider's flops settled in another state than in the fit run, and the divider now starts in the fit run's state. The transistor run at tt is drawn below.

![Transistor run at tt](doc/plots/lock_tt.png)

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints.

## Use

The project needs the sign-off command `signoff`, ngspice 45 with KLU and `d_cosim`, Icarus Verilog, Verilator, Magic and the SKY130 kit under `$PDK_ROOT`. `make tools` names any that is missing. `signoff`'s last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. The Python packages go into a local `.venv` on first use.

The project's own tests (the measurement code, the models and their driver, and the logic's self-checking testbenches) run with:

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
