# Loop bench: preset frequency and detector polarity

The first closed-loop trial ran at tt with a regulator stand-in (an ideal 1.5 V source, used only in that trial) and an earlier sampler. It did not lock. Over the first 700 ns the sampled error grew from 5% to 40% of the period, and the helper then pumped in every cycle.

Two causes were found in its waveforms. The ring ran 790 ppm fast, because the band and vctrl search measures the oscillator with inv_2 loads standing for the divider and the sampler, while the whole top loads those inverters with the real blocks. The error ramp is that frequency error. The earlier sampler also pumped the wrong way. With a held difference of +89 mV (a late DTC edge) vctrl rose by 1.1 mV instead of falling, so the loop could not pull the error back.

The sampler in this release sinks current for a late edge, as the block interfaces require, and the loop bench at tt now locks with it. The loop bench now trims vctrl in its first start-up runs, which are the whole top with the sampler and helper off, until the ring is within 50 ppm of the channel. Only then does it align the reference edge to the window.

The fit run of the two loop benches had the sampler and helper off in the same way. In the transistor runs at tt and ss_cold (build/main/loop-CORNER, schematic) the ring then ran at +200 ppm and -350 ppm from the channel from about 30 ns on, with vctrl still within 0.1 mV of its preset, and this offset drove the sampled error up over the ten cycles before the step. A fit run at tt with both enabled (build/main/en-tt, schematic) ran 103 ppm slower over the same 52 ns than one with both off. We then ran the loop benches with both enabled in the fit run (build/main/loop3-tt and loop3-ss_cold, schematic). The ring of the transistor run then ran at +331 ppm at tt and -241 ppm at ss_cold, the samples before the step reached 6.69% and 5.63% of the period, and 3 and 7 corrections had the wrong sign, worse at tt than before. The fit run therefore keeps both off, and the cause of the offset is not traced.
