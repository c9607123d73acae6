# Loop bench: ngspice's HSPICE compatibility

The first full transistor run of the two-run loop bench (tt, 35 cycles, development folder) missed the window on every cycle and pumped the helper on every cycle. Its ring ran at 681.7 MHz at the preset vctrl of 0.812 V, where the fit run had measured 698.0 MHz.

The same fit deck, run again unchanged, gave 682.8 MHz. Between the two runs another script had left a `.spiceinit` in the run folder with `set ngbehavior=hsa`, which the sign-off's own decks also use. The presets had been taken without it and the transistor run with it. The kit's models are written for HSPICE compatibility, and without it band 10 runs 2.2% fast at tt.

The bench now writes its own `.spiceinit` (one thread, no model check, `ngbehavior=hsa`) into its run folder before its first deck, so every run of a bench parses the kit alike. Every figure in the loop notes comes from runs made after this change, except where a note says otherwise.
