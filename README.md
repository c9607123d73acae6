# skystrobe

skystrobe is clock IP for a DRAM interface PHY on SKY130 at 1.8 V. It is a fractional-N sampling PLL that gives 450 to 700 MHz in eight ring phases from a 50 MHz reference. A constant-slope DTC delays each reference edge by the fractional residue before the edge samples a buffered ring phase, so the sampling detector sees the VCO phase with no 1/N in its gain. A sign-LMS loop in the logic trims the DTC gain word from the sign of every held sample.

```
 ref 50 MHz --> DTC --> sampler: T&H -> Gm -> pulser --> filter --> vctrl
                 ^ code      ^ window  | held                 |
                 |           |         v                      v
   logic <- sign +- StrongARM          regulator --> ring (4 stages, 64 bands)
   | | |                                              | p0..p3, n0..n3
   | | +- band ---------------------------------------+
   | +- modulus --> divider (3 x TSPC 2/3) <-- p0/n0 -+
   +- enable --> helper (PFD + pump outside the window)    output buffers --> PHY
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, and `spice/pll_core.sp` wires them with the kit buffers that carry the logic's outputs. The logic is synthesisable SystemVerilog in `rtl/` and acts in the transistor deck through ngspice's `d_cosim` on Icarus. `doc/interfaces.md` gives the ports, polarity and loop timing, and `doc/design_review.rst` the review findings and what covers them.

## Results

All figures below are from the schematic (transistors, junction areas and estimated wire loads) in the sign-off run of this commit (`signoff run signoff/skystrobe.toml`), bench and corner as named. The limits are the specification's.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency, band 63 at 0.45 V (MHz) | vco | 269.0 | 200.1 | 349.4 | 450 or less |
| Highest frequency, band 0 at 1.15 V (MHz) | vco | 999.7 | 882.2 | 1084.9 | 700 or more |
| Worst adjacent band overlap (%) | vco | 9.03 | 6.27 | 10.97 | 5 or more |
| Fine-tuning gain near 700 MHz (MHz/V) | vco | 175.5 | 128.6 | 200.7 | |
| DTC range over 128 codes (ns) | dtc | 3.680 | 4.535 | 2.968 | 2.22 or more |
| DTC step (ps) | dtc | 28.98 | 35.71 | 23.37 | |
| DTC INL, end-point line (% of range) | dtc | 0.129 | 0.143 | 0.101 | |
| DTC code-0 delay (ns) | dtc | 1.364 | 1.889 | 1.031 | |
| Locked, channel 13.9375 from a 5% start error | loop | 1 | not aligned | 0 | 1 |
| Worst sampled error, last 32 cycles (% of period) | loop | 4.78 | | 6.12 | 5 or less |
| Residual sampled error, last 32 cycles (ps rms) | loop | 41.7 | | 61.6 | |
| Mean frequency error, last 32 cycles (ppm) | loop | -1.8 | | -48.2 | 200 or less |
| Power in lock, 696.9 MHz (mW) | loop | 7.55 | | 9.88 | 22 or less at tt |
| Loop bench run time on one core (min) | loop | 93 | | 89 | |

The loop locks at tt, but only just: the sampled error settles inside 2% of the period only at 1.56 us of the 1.6 us run, and it stays near 3% rms. At ff_hot it misses the 5% bound, and at ss_cold the bench could not align its start in five runs. The lock transient at tt is drawn below.

![Lock transient at tt](doc/plots/lock_tt.png)

Figures come from `signoff` runs of the named bench on the schematic, with junction areas and estimated wire loads. No figure here comes from the model or an extracted layout, because neither exists yet. Rows that are not met yet, and parts that are not built, are listed in `signoff/pending`.

## Use

The sign-off command `signoff` must be installed (it is on the project's machines, with ngspice 45, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job locks channel 13.9375 (696.9 MHz) on transistors at the typical corner and draws the lock transient into `doc/plots/lock_tt.png`:

    make lock

The project's own tests (measurement code and the logic's self-checking testbench) run with:

    make test

`.ci/run` installs what it uses, runs `make test`, then `signoff run signoff/skystrobe.toml` at every corner, and prints the pending list.

## Layout of the project

| Path | Contents |
| --- | --- |
| `spice/` | one subcircuit a block, and the loop top `pll_core.sp` |
| `rtl/` | residue modulator, gain LMS and the loop logic core |
| `benches/` | ngspice decks for each block, the loop bench `loop.py`, the measurement module `pllmeas.py`, and the `d_cosim` wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the logic testbench, and test cases |
| `doc/` | block interfaces, design review, design notes and plots |
