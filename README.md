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

RESULTS_TABLE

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
