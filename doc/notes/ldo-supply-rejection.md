# Regulator supply rejection at 10 MHz

The ring's supply gain is 1.2 to 1.8 /V, so the regulator must reject vdd ripple by 30 dB or more at 10 MHz at every corner to keep the ripple case inside its jitter budget. The first regulator missed this, and the present one meets it by a different route.

## First regulator

The first regulator held its pass gate to vdd with pfet MOS capacitors of L = 10 um and relied on the pass device's output resistance for rejection above the loop crossover. The ldo bench gave 17.5 dB at 10 MHz at tt (schematic). The long pfet capacitors sat below threshold, because the kit's pfet threshold passes 1.1 V for L of 1 um and longer at ss_cold while the pass gate is only 0.8 to 1.1 V below vdd. A 50 pF MIM capacitor from gate to vdd in their place still left the gate about 1% off vdd, because the gate-drain overlap of the pass device works against the gate capacitance. We then added a ripple canceller, an nfet from vreg to vss whose gate was AC-coupled to vdd with a 40 kHz corner and biased from a small replica of the pass device. That reached 33.7 dB at tt and 29.2 dB at the crossing ff, 125 C, 1.71 V.

## Present regulator

The settling rework (see the note on regulator settling) replaced both the hold capacitor and the 40 kHz canceller, so the rejection now comes from three parts:

- The pass gate is the gate of a 1:12 mirror whose diode goes to vdd, so the gate follows vdd at high frequency with no hold capacitor.
- The error amplifier's output node and its compensation (6.9 kOhm and 4.9 pF) are also referred to vdd, and a pfet fold carries the drive into the nfet sink, so every node is referred to the rail of its own source.
- The canceller's coupling corner sits near 8 MHz (2 kOhm into 5.5 pF) and its bias comes from a 1:150 replica of the pass device. Its gate leads vdd, so it also takes back the ripple that leaks through the pass device's gate-drain capacitance.

About 250 pF of nfet decoupling stays on vreg.

## Results

ldo bench, schematic, runs `build/main/ldo_CORNER` of this revision:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| psrr_10mhz_db at 3 mA | 42.9 | 43.5 | 50.0 |
| psrr_10mhz_2ma_db | 36.2 | 34.8 | 36.6 |
| psrr_10mhz_4ma_db | 42.3 | 37.3 | 45.6 |
| psrr_1mhz_db | 38.1 | 33.8 | 40.1 |
| psrr_min_db, 1 kHz to 100 MHz | 26.3 | 23.3 | 27.3 |
| iq_ua | 582 | 558 | 635 |

The rejection at 10 MHz is 34.8 dB or more from 2 to 4 mA at every corner. The bench does not say where in the sweep the minimum lies, only that it is neither at 1 MHz nor at 10 MHz, where the ripple case acts. At 1 mA of load the rejection at 10 MHz is under 30 dB at ss_cold and tt (28.6 and 29.6 dB, from an AC run of the regulator alone with a resistor load, not a bench figure). The ring draws 1.35 to 1.9 mA, so that case is outside operation.
