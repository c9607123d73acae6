# Logic: reset of the co-simulation wrapper

The first wrapper asserted its internal reset in the `#0` slot of time 0 and released it as soon as the reference was seen high. With the reference source starting high, both happened in the same time slot. The register processes woke on the falling reset edge, found reset already released and clocked instead of clearing, so every register held x. d_cosim then showed all 21 outputs at 0, including `bias_en` and `ldo_en`, for the whole run.

We now release reset no earlier than 1 ps after it is asserted. A d_cosim run of the wrapper in ngspice (reference starting high, then starting low) gave band, modulus and preset from the first time point and code 51, 3, 6 on the first three falling edges in both cases. The logic testbench keeps a second wrapper on the inverted reference, so a same-slot release fails its reset checks.
