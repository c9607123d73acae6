# Regulator settling after a load change

The loop starts the PLL from an operating point with the ring held in one phase. The held ring draws a different current from the running one, so vreg sees a load step of 0.3 mA at tt and 0.55 mA at ff_hot when the ring is released. We checked this with a start run of bias, regulator, ring and every ring load of the loop top (band 17, vctrl 0.8 V, 1 us, schematic). The loop needs vreg within 1 mV of its final value from 150 ns after release.

## Cause

The first regulator compensated at the pass gate. A 3.3 uA error amplifier drove 50 pF of hold capacitor plus the gate of the 8000 um pass device, and the crossover had to stay below the output pole near 1 MHz. In the start run vreg took microseconds to recover. At tt it went from 1.509 V at 5 ns to 1.563 V at 150 ns and was still 15 mV high at 1 us, and the ring drifted from 620 to 583 MHz. The canceller's bias node, with a 40 kHz corner, was a second slow node in the load response. We found no offset from the ring's 600 MHz current ripple. With the fast loop below, vreg ends within 0.1 mV of its operating point.

## Design

The pass gate is now the gate of a 1:12 current mirror. A diode-connected pfet to vdd holds the gate at high frequency, so the gate follows vdd without a hold capacitor and its pole sits at about three times the crossover (27 MHz at 1.5 mA, 45 MHz at 3 mA, tt). A cascoded nfet sink sets the mirror current. The error amplifier (20 uA tail, cascoded nfet pair) drives a node that also follows vdd, through a series RC to vdd (6.9 kOhm, 4.9 pF, zero near 4.7 MHz). A pfet turns that node into a current for the sink mirror. The loop crosses over at 9 to 20 MHz for loads from 1.5 to 4 mA, and the feedback divider is 21 kOhm a side with 0.8 pF of lead.

Two more changes keep the figures of the ldo bench:

- The canceller's coupling corner moved from 40 kHz to about 8 MHz (2 kOhm into 5.5 pF). Its gate now leads vdd, so it also cancels the ripple that the pass gate-drain capacitance leaks through the diode-held gate. The slow bias node is gone.
- The gate pole of a mirror falls with load, while the compensation zero is fixed. Without a fix the phase margin went negative below about 0.2 mA. A bleed from vreg carries the excess of ibias over a copy of the replica current, filtered near 200 kHz, and holds the pass current near 0.8 mA at no load. The ring draws 1.35 to 1.9 mA of pass current in the start run. There the bleed is off at tt and ss_cold and under 40 uA at ff_hot.

The pass device was cut to 6000 um so that the gate pole clears the crossover. It still runs in weak inversion at 4 mA with 0.21 V across at ss_cold.

## Failed attempts

- An nfet sink driven straight from a pfet-loaded amplifier gave 24 to 28 dB at 10 MHz (tt, 3 mA). The output conductance of the pfet load put vdd ripple on the sink gate, which is referred to vss. Driving the sink through the pfet fold, with every node referred to the rail of its own source, fixed this.
- With the old 40 kHz canceller on the diode-held gate, rejection peaked near 25 dB, because the gate error was mostly in quadrature and the canceller only cancels in phase.
- A compensation zero near 1.8 MHz gave phase margin at light load without the bleed. The start run then drifted 5.4 mV from 150 ns to 1 us at tt, because the tail after a step decays with the zero's time constant.

## Results

Start run with the ring released (schematic), before and after:

| Corner | Drift 150 ns to 1 us, before | After | vreg at 1 us, before | After |
| --- | --- | --- | --- | --- |
| tt | -47.5 mV | -0.08 mV (largest deviation 0.09 mV) | 1.5155 V, still moving | 1.5004 V |
| ss_cold | -0.37 mV (largest deviation 0.41 mV) | +0.09 mV (0.11 mV) | 1.5029 V | 1.5019 V |
| ff_hot | -82.6 mV | +0.09 mV (0.10 mV) | 1.5064 V, still moving | 1.4954 V |

At ss_cold the held and running rings draw the same current, so the old regulator saw almost no step there. After the change the ring frequency moves by under 0.06% from 150 ns to 900 ns at every corner (567.8 to 568.2 MHz at tt).

Figures from the ldo bench (schematic):

| Figure | tt before | tt after | ss_cold after | ff_hot after |
| --- | --- | --- | --- | --- |
| psrr_10mhz_db (3 mA) | 33.7 | 42.9 | 43.5 | 50.0 |
| psrr_10mhz_2ma_db | 33.9 | 36.2 | 34.8 | 36.6 |
| psrr_10mhz_4ma_db | 33.9 | 42.3 | 37.3 | 45.6 |
| psrr_1mhz_db | 26.2 | 38.1 | 33.8 | 40.1 |
| dropout_mv (4 mA), dropout_ok | 17.8, 1 | 53.9, 1 | 55.5, 1 | 54.8, 1 |
| vreg_v at 3 mA | 1.5010 | 1.4998 | 1.5013 | 1.4947 |
| start_ok | 1 | 1 | 1 | 1 |
| droop_mv, 1 mA step | 184.6 | 36.0 | 38.4 | 35.7 |
| step_settle_ns, 1 mA with 1 ns edges | 1687 | 135 | 179 | 103 |
| iq_ua | 187 | 582 | 558 | 635 |

The "before" step_settle_ns values come from the same bench with the old regulator. It gave 2299 ns at ss_cold and 1305 ns at ff_hot.

## Caveats

- The quiescent current rose by about 400 uA at 3 mA. Most of it is the 1:12 gate diode (285 uA at 3 mA), plus the canceller (115 uA) and the lower-valued divider (36 uA).
- The dropout rose from 18 mV to 54 mV, because the mirror cannot pull the gate as far down as the old amplifier could. Regulation at 1.71 V and 4 mA still holds at every corner (dropout_ok).
- At 1 mA of load, rejection at 10 MHz is 28.6 dB at ss_cold and 29.6 dB at tt. This comes from an AC run of the regulator alone with a resistor load, not from a bench figure. From 1.5 mA upward it is 31 dB or more at every corner.
- The phase margin is 40 to 64 degrees from 1 to 4 mA. At no external load it is 26 to 33 degrees, held up by the bleed. With no load, a 1 mA, 20 ns kick rings out in about 400 ns at tt.
- A 1 mA step at ss_cold settles in 179 ns. The step when the ring is released is smaller and settles well within 150 ns.
- Regulator supply rejection at 10 MHz, the earlier note, describes the 40 kHz canceller, which this change replaces.
