# Real-number model of the loop

The model replaces every analog block of `spice/pll_core.sp` by a SystemVerilog module of the same name in `model/`, and `model/pll_core.sv` wires them as the transistor top does. Its ports are those of the transistor top without the supplies, and the reference input is `ref_clk`, because `ref` is a SystemVerilog keyword. The loop logic (`rtl/`) is closed around it unchanged, under Verilator for the C driver and the long cases, and under Icarus for the logic bench and the step run. Every model reads one parameter set per corner at run time.

The model is event driven with exact times. Times are reals in seconds, and the simulators only wake the models at the right femtosecond. Between events the filter is solved in closed form and the ring phase is the integral of its frequency over that solution, so the sampled error, the DTC edge and the window edges come out to well under a femtosecond (the block checks hold them to 0.2 fs). The filter ripple within each cycle, including the packet from the sampler, is integrated into the ring phase. A reference cycle costs a handful of events. The Verilated loop runs about 15,000 reference cycles a second on one core, and the same models under Icarus about 500.

## Time structure

- The ring does not toggle its phases. It holds its phase (in cycles, whole numbers on the sampled p2 rising edge) at one time, and reports the time at which the phase reaches a target that the divider asks for.
- The divider asks for three ring edges each division cycle: the edge that opens the window, the sampled edge, and the edge that closes the window. Its window edges follow those ring edges by the measured delays.
- The filter publishes its trajectory after every change of its pump current or a sampler packet. The ring and the vctrl edge flags evaluate that trajectory, and the ring integrates its phase over it before it takes the next one.
- Every other signal (DTC out, window, divider output, hit, sign) is a real logic edge, so the RTL sees ordinary clocks and levels.

A process waiting for the first of a timer and a change of its inputs leaves the losing branch to run out. We do not use `disable fork`, because Verilator walks every process that it has ever forked on each call, which made a 32 us run eight times slower and grows with the run.

## Models and their equations

| Model | Inputs | Outputs | Behaviour |
| --- | --- | --- | --- |
| `ring` | running, band, filter trajectory, target phase | edge time | phase advance from f(band, vctrl(t)) |
| `filter` | preset, vmid, pump current, sampler packets | trajectory of vctrl | R in series with C1, C2 across, preset to vmid |
| `dtc` | reference, code, bias ready | out, exact edge time | out rises dtc_delay of the code after the reference |
| `divider` | modulus, ring edge reports | target phase, window, out, sampled edge time | 8 + m ring cycles between windows |
| `sampler` | DTC edge, window, enable, sampled edge | held difference, packet, hit, sampled error | measured curves, no pulse outside the window |
| `strongarm` | held difference | sign | sign of held - cmp_offset_v |
| `helper` | DTC edge, window, enable | pump current | up before the window, down after it |
| `bias`, `ldo` | enables | ready, vmid | ready bias_settle after the enable |
| `vflags` | reference, filter trajectory | edge_lo, edge_hi | vctrl against the flag thresholds at each falling reference edge |

### Ring

The frequency is f = f_band(B) x ratio_B(vctrl). Each band takes its ratio curve interpolated between the two measured curves whose band frequencies at ring_v_mid lie on either side of its own, linearly in frequency, and clamped to the end curves. Between the tuning points the curve is a monotone cubic (Fritsch-Carlson slopes), and beyond the ends it continues with the end slopes. The frequency never falls below 2% of the band's own. The phase advances as

    phase(t) = phase(t0) + integral from t0 to t of f(vctrl(s)) ds

with three-point Gauss-Legendre sums on intervals of at most 2.5 ns. A crossing is found by Newton steps that each integrate only from the last guess. The ring runs only while the regulator is ready.

### Filter

With a constant current I into vctrl, the total charge q = C1 vc1 + C2 vctrl grows as I t, and the difference d = vctrl - vc1 relaxes towards d_inf = I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2). Hence

    vctrl(t) = a + b (t - t0) + c exp(-(t - t0) / tau)
    a = (q0 + C1 d_inf) / (C1 + C2),  b = I / (C1 + C2),  c = C1 (d0 - d_inf) / (C1 + C2)

In the top, vctrl also carries the ring's tuning devices, the sampler's and helper's outputs, the flags' inputs and the wiring, so the model's C2 is `filter_c2` plus `vctrl_load_capacitance`. A sampler packet Q lands on that capacitance alone (vctrl += Q / C2), because the pulse is far shorter than R C2. While preset is high both plates sit at vmid and the pumps are ignored.

### DTC

On each rising reference edge with the bias ready, out rises dtc_delay_C later, where C is the code on the DTC at that edge. An unknown code counts as 0. Out falls dtc_delay_0 after the falling reference edge. The delay table carries the DTC's whole nonlinearity.

### Divider

Division cycle j has its sampled ring edge at phase S_j (a whole number). The window opens win_open_delay after the ring reaches S_j + win_open_eighths / 8 and closes win_close_delay after it reaches S_j + win_close_eighths / 8. The modulus m present at the opening ring edge of cycle j sets S_(j+1) = S_j + 8 + m, which is the contract of the logic and of the transistor divider. The output rises and falls with the window, one rising edge a division cycle.

### Sampler and comparator

For a DTC edge at t_d inside the window, the sampled error is e = t_d - t_s, where t_s is the sampled ring edge of the same division cycle (positive late). An early DTC edge waits for its ring edge. The held difference and the charge are the measured curves at e, linear between points and flat beyond the ends. The charge reaches the filter `pulse_delay` after the DTC edge, the middle of the transistor pulse as the fit measures it (2.3 ns at tt, 4.2 ns at ss_cold and 1.3 ns at ff_hot in the model benches of the note on the kick's timing and the load on vctrl). `hit` rises 0.2 ns after a DTC edge inside the window and falls at the next DTC edge. Outside the window no packet is delivered. The transistor sampler's tap ramp still runs from a ring edge inside the window, so the held difference keeps the side of the error (late when the last window closed with no DTC edge inside it) and sits at the curve's end on that side. The comparator gives 1 when held - cmp_offset_v is positive, 0.5 ns after the held value is known.

### Helper

The helper is a phase-frequency detector between DTC edges and windows. A DTC edge while no window is open starts an up pump (cp_up_a) that stops when the window opens. A window that closes with no DTC edge inside it starts a down pump (cp_dn_a) that stops at the next DTC edge. A DTC edge inside the window is silent.

### Bias, regulator and flags

The bias is ready, and vmid is at filter_vmid, bias_settle after its enable. The regulator is ready while enabled on a ready bias. The edge flags compare vctrl with flag_low_v and flag_high_v on each falling reference edge, where the transistor flags take them into a flip-flop.

## Parameter set

One file per corner, one `name value` pair a line, SI units, `#` starts a comment, arrays as `name_INDEX` from 0. The SystemVerilog reader (`model/model_pkg.sv`) fails on a missing name, a value that is not a number in full, a repeated name, or a line that is not exactly a name and a value. The file is named by `+model_params=FILE`. Each block reads its own names, and the top reads the rest (`corner`, `vdd`, `t_ref`, `ring_v_mid`), so a set that lacks any name stops the run.

| Name | Unit | Meaning |
| --- | --- | --- |
| `corner` | | tt, ss_cold, ff_hot or nominal |
| `vdd`, `t_ref` | V, s | supply and reference period (20 ns) |
| `ring_v_mid` | V | vctrl of the band table (0.8) |
| `ring_f_band_B` | Hz | band B at ring_v_mid, B = 0 to 63, a higher band is slower |
| `ring_tune_count`, `ring_tune_points` | | J tuning curves of I points |
| `ring_tune_band_J` | | band of curve J |
| `ring_tune_v_I` | V | ascending, covering 0.45 to 1.15 V |
| `ring_tune_ratio_J_I` | | f(v) / f(ring_v_mid) on curve J |
| `dtc_delay_C` | s | reference rising at the DTC input to out rising, C = 0 to 127 |
| `smp_points` | | I points of the sampler curves |
| `smp_offset_I` | s | DTC edge minus the sampled ring edge, ascending over the whole window |
| `smp_charge_I` | C | into vctrl in that cycle, positive raises vctrl |
| `smp_held_I` | V | held_p - held_n |
| `win_open_eighths`, `win_close_eighths` | | ring edge that opens or closes the window, eighths of a period from the sampled edge |
| `win_open_delay`, `win_close_delay` | s | from that ring edge to the window edge |
| `cmp_offset_v` | V | input-referred comparator offset |
| `pulse_delay` | s | DTC edge to the middle of the sampler's charge pulse |
| `cp_up_a`, `cp_dn_a` | A | helper pump magnitudes |
| `filter_r`, `filter_c1`, `filter_c2` | Ohm, F | loop filter |
| `vctrl_load_capacitance` | F | the other blocks' capacitance on vctrl at the model's lock, added to C2 |
| `filter_vmid` | V | preset level |
| `bias_settle` | s | enable to bias and regulator settled |
| `flag_low_v`, `flag_high_v` | V | vctrl edge-flag thresholds |

`tests/cases/model_nominal.txt` is a nominal set written by `model/nominal.py` from figures typed in from the tt block benches (schematic): the vco bench's band table and its five points on band 10, the dtc bench's delay of every code, the detector bench's cycle table (with five points beyond 216 ps from the same deck, its coarse sweep started at -0.46 and +0.16 of a period), the divider bench's window edges and delays with the divider clocked from n3 and p3 (open 3 eighths before the sampled edge plus 182.1 ps, close 1 eighth after it plus 196.9 ps) and the pump bench's preset settling (12.7 us). The other bands are taken to have the shape of band 10, scaled to their own 0.45 to 1.15 V span. The nominal set is a test input for the logic bench and the model's own tests, not a fit, and the sign-off runs use the sets that `model/fit.py` measures at each corner.

## Harness, driver and runs

| Command | What it runs |
| --- | --- |
| `make model` | builds `build/model/loop`, the logic and the models under Verilator with the C driver as host |
| `make model-test` | the model's own tests |
| `python3 model/cases.py PARAMS` | the cold starts and the fractional spur sweep on one parameter set |
| `python3 model/step.py PARAMS STATE` | the step run from a given loop state, one sampled error a cycle |
| `python3 model/start.py PARAMS` | the early and late starts at 13.9375 (`--start-error -0.05` runs the early one alone) |

The Verilated harness (`model/harness/harness.sv` and `main.cpp`) drives the APB port of `pll_logic` from the C driver (`sw/skystrobe.c`). The driver writes CHANNEL, RECIP and GAIN_INIT, sets ENABLE, polls STATUS every 4096 cycles for at most 260 polls (1.06 M cycles, a third more than the slowest bring-up seen, 791,128 cycles at 12 + 4095/4096), and reads back BAND and GAIN. The host then holds the loop and, if asked, drifts the ring or writes one line a reference cycle with the ring phase at the rising edge.

### Cold starts

Each case brings the loop up from reset with K at its reset value (714) and then holds it for 8192 cycles (164 us), reading STATUS every 256 cycles. `cold_locked` is 1 when the driver saw LOCKED, the hold saw LOCKED on every read with no LOL, and the logic counted no assertion failure. The channels are 13.9375, 9.0, 14.0, 12 + 4095/4096, 13 + 1/64 and 13 + 63/64.

### Fractional spurs

Each spur channel (13 + F for F = 1/4096, 1/256, 1/64, 63/64, and the channel whose offset F x 50 MHz is nearest the peaking frequency of the linear loop model `model/loop.py` at 650 MHz) is brought up from K's reset value and held, and then the ring phase is recorded at 65,536 rising reference edges (1.31 ms, 763 Hz a bin). `model/spur.py` removes the mean and the linear trend, applies a Blackman-Harris window and takes each tone's amplitude from the power of its whole main lobe. A sideband of beta sin(w t) (radians) reads 20 log10(beta / 2) dBc. The worst tone from 10 kHz to 25 MHz is `frac_spur_dbc`, and the worst one closer than 10 kHz is printed apart. A channel whose loop does not hold lock prints 0 dBc, so its row fails.

### Step run

`model/step.py` compiles the models with the co-simulation wrapper `loop_logic` under Icarus, with the band, preset and regulator enable static as in the transistor run. The state gives band, gain word, channel, vctrl, vc1, the sampled error of cycle 0 (`phase_s`), the ring's offset from the channel at the start (`frequency_ppm`, set by scaling the ring's frequency), the reference step as a share of the VCO period, the first stepped cycle (`step_after`) and the number of cycles. The models stay unpowered through the wrapper's reset edge. Once the first code is on the DTC, the bias is made ready, the filter nodes are loaded and the ring phase is placed so that cycle 0 reads `phase_s`. Reference edges from cycle `step_after` on are delayed by the step (a positive step makes the DTC edge late). Each cycle prints `error_K = seconds`. With `--window` each sample also prints `outside_K`, the DTC edges that fell outside the window since the sample before (the sampler's held count less its paired count), and `helper_K`, which is 1 when the helper's pump current was not zero in that time.

### Early and late starts

The window opens a quarter period before the sampled ring edge and closes a quarter period after it, so a window that sits off centre shows as a start that is caught on one side only. `model/start.py` runs the step run at 13.9375 from the logic's preset, once with the first DTC edge 5% of a VCO period early and once 5% late. The band and vctrl come from the band rule of `model/loop.py` (`ring_setting`), vc1 is at vctrl, the gain word is the reference period over the set's DTC step (t_ref / ((dtc_delay_127 - dtc_delay_0) / 127)), and no step is applied. Each run lasts four times the linear model's settling estimate for the same start (`settling_time`), at least 64 and at most 1000 cycles.

A start is judged on the raw sampled error (DTC edge minus sampled ring edge, as in the transistor settling run) with the lock rule over 32 samples:

- every error within 5% of the period,
- the mean of the last 16 within 0.5% of the period of the mean of the 16 before,
- no DTC edge outside the window, taken from `outside_K`,
- the helper silent, taken from `helper_K`.

`start_early_locked` and `start_late_locked` are 1 when the rule holds over the last 32 samples of the run and no DTC edge after them fell outside the window. A run whose DTC edges miss the window takes fewer samples than cycles, because the step run stops at a fixed time, and the DTC edges outside the window after its last sample are counted apart. `start_early_cycles` and `start_late_cycles` count the reference cycles to the end of the first span that meets the rule, with any DTC edge outside the window counted as a cycle of its own. A start that never meets the rule within its run prints 99999 cycles. A run that gives no samples, or output that cannot be read, fails the bench. The `model` bench runs both starts on the fitted set after the fit and before the cases.

## Results on the nominal set

From `python3 model/cases.py tests/cases/model_nominal.txt` (model, nominal set), 3.3 minutes on one core:

| Case | Result |
| --- | --- |
| cold start 13.9375, 9.0, 14.0 | locked and held, K 688.7, 714 and 714 (no update on an integer channel) |
| cold start 12 + 4095/4096 | locked after 791,128 cycles and held, K 691.3 |
| cold start 13 + 1/64, 13 + 63/64 | locked and held, K 693.0 and 694.1 |
| spur 13 + 1/4096 | -46.9 dBc at 12.2 kHz |
| spur 13 + 1/256 | -54.7 dBc at 195.3 kHz |
| spur 13 + 1/64 | -62.8 dBc at 781.2 kHz |
| spur 13 + 63/64 | -52.9 dBc at 781.2 kHz |
| spur 13 + 221/32768 (peaking, 337 kHz) | -58.8 dBc at 337.2 kHz |

From `python3 model/start.py tests/cases/model_nominal.txt` (model, nominal set), 2 seconds on one core, on band 9 at 0.8675 V with K 690.17 and 156 cycles a run:

| Start | Locked | Cycles to settle | Worst error, last 32 | Drift of the 16-cycle means |
| --- | --- | --- | --- | --- |
| early, -5% | 1 | 37 | 1.75% | -0.012% |
| late, +5% | 1 | 40 | 1.97% | -0.072% |

Neither start put a DTC edge outside the window or turned the helper on. With both window delays of the nominal set made 0.22 of a period longer (model), the late start is unchanged, while the early start's first DTC edge comes before the window opens. It has 6 DTC edges outside the window and the helper on in 3 samples, and settles after 45 cycles, so a window that is off centre shows in the cycles and misses of one start only.

The model tests also start the loop with the nominal set's DTC replaced by the slow and fast corners' step and code-0 delay (35.71 ps and 1.889 ns, 23.37 ps and 1.031 ns), from K at 714. At 13 + 63/64 and 13 + 1/64, the two hardest ends of that spread, K reaches 561.0 and 853.6 against 560.1 and 855.8, and the loop locks and holds.

With the nominal set the ring tunes by only 0.6% from 0.70 V down to 0.45 V (the vco bench's band 10 gives 656.6 and 652.5 MHz there, 16 MHz/V against 141 to 263 MHz/V above 0.7 V). The host's `--drift PPB` option adds PPB parts per billion to the ring's frequency trim each cycle once the loop holds lock, and stops at VCTRL_EDGE, at a loss of lock or after `--drift-cycles`. At 13.9375 on the nominal set (model):

| Drift a cycle | Outcome |
| --- | --- |
| +4000 ppb | lock lost after 2368 cycles, before the low flag |
| +200 ppb | VCTRL_EDGE at 0.449 V after 49,600 cycles, still LOCKED |
| -4000 ppb | VCTRL_EDGE at 1.150 V after 23,040 cycles, still LOCKED |

A ring that speeds up quickly therefore leaves the window before vctrl reaches the low flag, because the loop gain has nearly gone at the bottom of the curve.

## Results at the corners

The `model` bench fits a parameter set at each corner from the schematic blocks and then runs `model/cases.py` on it. The figures below are the model's, with the 24 kOhm filter and the gain trim's lobe selection (see the note on the gain trim at small fractions). The tt and ff_hot columns come from whole bench runs (`signoff sim signoff/skystrobe.toml model --corner CORNER`, out folders `build/lms/model-tt` and `build/lms/model-ff_hot`). The ss_cold column is `model/cases.py` on the set fitted in `build/lms/model-ss_cold` (out folder `build/lms/cases-a2-ss_cold`). The cases took 2.8 to 3.4 minutes a corner.

| Case | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| cold start 13.9375 | 1, K 704.6 | 1, K 562.7 | 1, K 854.4 |
| cold start 9.0 | 1 | 1 | 1 |
| cold start 14.0 | 1 | 1 | 1 |
| cold start 12 + 4095/4096 | 1, after 787,029 cycles | 1, after 787,029 cycles | 1, after 787,029 cycles |
| cold start 13 + 1/64 | 1 | 1 | 1 |
| cold start 13 + 63/64 | 1 | 1 | 1 |
| spur 13 + 1/4096 (dBc) | -49.3 | -41.1 | -47.2 |
| spur 13 + 1/256 (dBc) | -46.0 | -48.2 | -62.2 |
| spur 13 + 1/64 (dBc) | -49.6 | -56.2 | -45.1 |
| spur 13 + 63/64 (dBc) | -56.9 | -54.1 | -50.8 |
| spur at the peaking frequency (dBc) | -46.7 at 359.4 kHz | -53.5 at 308.2 kHz | -58.8 at 435.7 kHz |
| bandwidth over 450, 575 and 700 MHz (MHz) | 1.87 to 2.01 | 1.15 to 1.77 | 2.38 to 2.47 |
| peaking (dB) | 0.77 to 0.81 | 0.98 | 0.78 to 0.80 |

The true K is about 690.5 at tt, 560.4 at ss_cold and 855.8 at ff_hot. The ss_cold bandwidth and peaking come from the 24 kOhm set of an earlier bench run (`build/main/modelR-ss_cold`), whose fit the gain trim does not touch. On 12 + 4095/4096 each gear waits for 64 residue wraps, one every 4096 cycles, so that bring-up takes 15.7 ms.

## Limits of the model

- The eight output phases are held low, and the output buffers are not modelled. The loop does not use them.
- The buffers between logic and blocks and the reference buffer add no delay. They only shift the reference against the ring by a constant.
- The helper pump has no compliance limit and the ring extrapolates its tuning curve beyond 0.45 to 1.15 V, so a runaway vctrl is only as right as that extrapolation.
- vmid is ideal during the preset. The pump bench shows C1 pulling it down and recovering in about 13 us, which the model folds into bias_settle only.
- The model is noiseless. Its spurs are deterministic, and it gives no random jitter.
