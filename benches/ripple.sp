ripple bench: regulator and ring at 700 MHz with 10 mV, 10 MHz on vdd

.options method=trap

* The plain Newton attempt at the held operating point never converges, so it
* is skipped, and gmin is stepped by 5 rather than 10.
.options noopiter gminfactor=5

* RUN SETTINGS
* The control section sets these for each run and resets the circuit.
.param code=0 vctrl_set=0.8 rsink_set=3k ripple=0
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)} bit5={floor(code / 32) - 2 * floor(code / 64)}

* SUPPLY
* The board supply carries the ripple and reaches the vdd pin through 1 Ohm of
* package, pad and rail. The pin sees the ripple less the drop of the core's own
* current, about 0.15%, so the source is set 0.5% high and the post script
* checks what arrives. The ripple starts 30 degrees before its rising zero,
* which starts the regulator's slow nodes close to their steady ripple.
vsup vsrc 0 dc {vdd} sin({vdd} {ripple} 10meg 0 0 -30)
rsup vsrc vdd 1
xenb vdd 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
xenl vdd 0 0 vdd vdd en_ldo sky130_fd_sc_hd__buf_2

* BIAS AND REGULATOR
xbias vdd 0 en_bias ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
xldo vdd 0 vref en_ldo ib_ldo vreg_ldo ldo
xdl_dtc ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ DTC input diode
xdl_smp ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sampler input diode
xdl_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ helper input diode
cwvmid vmid 0 40f
cwvref vref 0 20f

* BAND BITS
vb0 d0 0 {bit0 * vdd}
vb1 d1 0 {bit1 * vdd}
vb2 d2 0 {bit2 * vdd}
vb3 d3 0 {bit3 * vdd}
vb4 d4 0 {bit4 * vdd}
vb5 d5 0 {bit5 * vdd}
xbb0 d0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1 d1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb2 d2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb3 d3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbb4 d4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbb5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
* vctrl sits on the loop filter with its preset off, as in lock. The feed
* stands in for the sampler's high-impedance output and sets the level at the
* operating point only, because it takes 40 us to move the filter.
vctl ctl 0 {vctrl_set}
xrctl ctl vctrl 0 sky130_fd_pr__res_xhigh_po_0p35 l=135 $ about 1 MOhm
vpre dpre 0 0
xbpr dpre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xfilt vdd 0 vctrl preset vmid filter
cwvctrl vctrl 0 10f

* OSCILLATOR
vldo vreg_ldo vreg 0
xring vreg 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring

* START STATE
* The ring is held just before n0 rises while the operating point is solved,
* with n3 part-way so that it draws less from vreg than the running ring.
.ic v(p0)=1.4 v(p1)=1.4 v(p2)=1.4 v(p3)=1.4 v(n0)=0.1 v(n1)=0.1 v(n2)=0.1 v(n3)=1.0

* Open band plates start at their running level, with the low peak 0.1 V below
* ground. 0.91 of the node swing reaches the plate, and the node runs down to
* -0.02 V. Left at the operating point's level they charge up through their
* junctions for microseconds and pull the frequency by 0.1%.
.param plate_p={-0.1 + 0.91 * 1.42} plate_n={-0.1 + 0.91 * 0.12} plate_n3={-0.1 + 0.91 * 1.02}
.ic v(xring.p0_0)={plate_p * (1 - bit0)} v(xring.p0_1)={plate_p * (1 - bit1)} v(xring.p0_2)={plate_p * (1 - bit2)}
.ic v(xring.p0_3)={plate_p * (1 - bit3)} v(xring.p0_4)={plate_p * (1 - bit4)} v(xring.p0_5)={plate_p * (1 - bit5)}
.ic v(xring.p1_0)={plate_p * (1 - bit0)} v(xring.p1_1)={plate_p * (1 - bit1)} v(xring.p1_2)={plate_p * (1 - bit2)}
.ic v(xring.p1_3)={plate_p * (1 - bit3)} v(xring.p1_4)={plate_p * (1 - bit4)} v(xring.p1_5)={plate_p * (1 - bit5)}
.ic v(xring.p2_0)={plate_p * (1 - bit0)} v(xring.p2_1)={plate_p * (1 - bit1)} v(xring.p2_2)={plate_p * (1 - bit2)}
.ic v(xring.p2_3)={plate_p * (1 - bit3)} v(xring.p2_4)={plate_p * (1 - bit4)} v(xring.p2_5)={plate_p * (1 - bit5)}
.ic v(xring.p3_0)={plate_p * (1 - bit0)} v(xring.p3_1)={plate_p * (1 - bit1)} v(xring.p3_2)={plate_p * (1 - bit2)}
.ic v(xring.p3_3)={plate_p * (1 - bit3)} v(xring.p3_4)={plate_p * (1 - bit4)} v(xring.p3_5)={plate_p * (1 - bit5)}
.ic v(xring.n0_0)={plate_n * (1 - bit0)} v(xring.n0_1)={plate_n * (1 - bit1)} v(xring.n0_2)={plate_n * (1 - bit2)}
.ic v(xring.n0_3)={plate_n * (1 - bit3)} v(xring.n0_4)={plate_n * (1 - bit4)} v(xring.n0_5)={plate_n * (1 - bit5)}
.ic v(xring.n1_0)={plate_n * (1 - bit0)} v(xring.n1_1)={plate_n * (1 - bit1)} v(xring.n1_2)={plate_n * (1 - bit2)}
.ic v(xring.n1_3)={plate_n * (1 - bit3)} v(xring.n1_4)={plate_n * (1 - bit4)} v(xring.n1_5)={plate_n * (1 - bit5)}
.ic v(xring.n2_0)={plate_n * (1 - bit0)} v(xring.n2_1)={plate_n * (1 - bit1)} v(xring.n2_2)={plate_n * (1 - bit2)}
.ic v(xring.n2_3)={plate_n * (1 - bit3)} v(xring.n2_4)={plate_n * (1 - bit4)} v(xring.n2_5)={plate_n * (1 - bit5)}
.ic v(xring.n3_0)={plate_n3 * (1 - bit0)} v(xring.n3_1)={plate_n3 * (1 - bit1)} v(xring.n3_2)={plate_n3 * (1 - bit2)}
.ic v(xring.n3_3)={plate_n3 * (1 - bit3)} v(xring.n3_4)={plate_n3 * (1 - bit4)} v(xring.n3_5)={plate_n3 * (1 - bit5)}

* START LOAD
* Makes up the difference between the held and the running load at the
* operating point and is switched off within 20 ps. The runs trim rsink.
vsg sg 0 pwl(0 {vdd} 20p 0)
rsink vreg sink_r {rsink_set}
vsink sink_r sink_d 0
xsink sink_d sg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.03 as=2.9 pd=16.32 ps=22.32

* DIVIDER, TAP AND DUMMY INPUTS
xin0 p0 0 0 vdd vdd q0 sky130_fd_sc_hd__inv_2
xin1 p1 0 0 vdd vdd q1 sky130_fd_sc_hd__inv_2
xin2 p2 0 0 vdd vdd q2 sky130_fd_sc_hd__inv_2
xin3 p3 0 0 vdd vdd q3 sky130_fd_sc_hd__inv_2
xin4 n0 0 0 vdd vdd q4 sky130_fd_sc_hd__inv_2
xin5 n1 0 0 vdd vdd q5 sky130_fd_sc_hd__inv_2
xin6 n2 0 0 vdd vdd q6 sky130_fd_sc_hd__inv_2
xin7 n3 0 0 vdd vdd q7 sky130_fd_sc_hd__inv_2
xil0 q0 0 0 vdd vdd r0 sky130_fd_sc_hd__inv_2
xil1 q1 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_2
xil2 q2 0 0 vdd vdd r2 sky130_fd_sc_hd__inv_2
xil3 q3 0 0 vdd vdd r3 sky130_fd_sc_hd__inv_2
xil4 q4 0 0 vdd vdd r4 sky130_fd_sc_hd__inv_2
xil5 q5 0 0 vdd vdd r5 sky130_fd_sc_hd__inv_2
xil6 q6 0 0 vdd vdd r6 sky130_fd_sc_hd__inv_2
xil7 q7 0 0 vdd vdd r7 sky130_fd_sc_hd__inv_2

* OUTPUT BUFFERS
xob0 vdd vreg 0 p0 out0 outbuf
xob1 vdd vreg 0 p1 out1 outbuf
xob2 vdd vreg 0 p2 out2 outbuf
xob3 vdd vreg 0 p3 out3 outbuf
xob4 vdd vreg 0 n0 out4 outbuf
xob5 vdd vreg 0 n1 out5 outbuf
xob6 vdd vreg 0 n2 out6 outbuf
xob7 vdd vreg 0 n3 out7 outbuf
cout0 out0 0 100f
cout1 out1 0 100f
cout2 out2 0 100f
cout3 out3 0 100f
cout4 out4 0 100f
cout5 out5 0 100f
cout6 out6 0 100f
cout7 out7 0 100f

.control
set num_threads=1
save v(p0) v(n0) v(out0) v(vdd) v(vreg) i(vldo) i(vsink)

* SEARCH SETTINGS
* Each search run is a short transient without ripple at 50 steps a cycle. The
* band is the fastest one at or below 700 MHz with vctrl at 0.8 V, so vctrl
* then rises, where the oscillator gain is healthy at every corner. A band
* within 0.1% of 700 MHz at 0.8 V is kept as it is.
let target = 700e6
let ftol = 0.001
let itol = 10e-6
let maxruns = 14
let code = 12
let vset = 0.8
let rs = 3000
let lo_code = -1
let hi_code = 64
let t_lo = 0
let t_hi = 0
let slope = 0.035e-9
let fest = 0.7e9
let v_prev = 0
let f_prev = 0
let kv = 0.25 * target
let stage = 1
let runs = 0
let failures = 0
let fmeas = 0
let mismatch = 1

* SEARCH RUNS
* Stage 1 brackets the band by interpolating the period over the code, stage 2
* moves vctrl by secant steps, and stage 3 repeats the run until the start
* load is trimmed. A run that does not reach its seventh rising crossing is
* repeated twice as long.
while (stage < 4) & (runs < maxruns)
  alterparam code = $&code
  alterparam vctrl_set = $&vset
  alterparam rsink_set = $&rs
  alterparam ripple = 0
  reset
  let tstep = 0.02 / fest
  let tstop = 8.5 / fest
  tran $&tstep $&tstop 0 $&tstep
  set tplot = $curplot
  let vdiff = v(p0) - v(n0)
  let tcross_a = 0
  let tcross_b = 0
  let iload = 0
  meas tran tcross_a when vdiff=0 rise=3
  meas tran tcross_b when vdiff=0 rise=7
  if (tcross_a > 0) & (tcross_b > tcross_a)
    meas tran iload avg i(vldo) from=tcross_a to=tcross_b
  end
  let iload_op = i(vldo)[0]
  let isink_op = i(vsink)[0]
  setplot const
  let ta = {$tplot}.tcross_a
  let tb = {$tplot}.tcross_b
  let iload = {$tplot}.iload
  let iload_op = {$tplot}.iload_op
  let isink_op = {$tplot}.isink_op
  destroy $tplot
  let runs = runs + 1

  let fmeas = 0
  if (ta > 0) & (tb > ta) & (iload > 0)
    let fmeas = 4 / (tb - ta)
    let fest = fmeas
    let mismatch = iload_op - iload
    let isink_want = iload - (iload_op - isink_op)
    if isink_want > 1e-6
      let rs = rs * isink_op / isink_want
    else
      let rs = 1e7
    end
  else
    let fest = fest / 2
  end
  let fjob = fmeas / 1e6
  echo "search run $&runs: band $&code, vctrl $&vset V, $&fjob MHz"

  if fmeas = 0
    let stage = -stage
  end

  if stage = 3
    if abs(mismatch) < itol
      let stage = 4
    end
  end

  if stage = 2
    if abs(fmeas / target - 1) < ftol
      let stage = 3
      if abs(mismatch) < itol
        let stage = 4
      end
    else
      if (v_prev > 0) & (abs(vset - v_prev) > 1e-4)
        let kv = (fmeas - f_prev) / (vset - v_prev)
      end
      let v_prev = vset
      let f_prev = fmeas
      if kv < 0.02 * target
        let kv = 0.02 * target
      end
      let vset = vset + (target - fmeas) / kv
      if vset > 1.15
        let vset = 1.15
      end
      if vset < 0.45
        let vset = 0.45
      end
    end
  end

  if stage = 1
    if abs(fmeas / target - 1) < ftol
      let lo_code = code - 1
      let hi_code = code
      let stage = 3
      if abs(mismatch) < itol
        let stage = 4
      end
    end
  end

  if stage = 1
    if fmeas > target
      let lo_code = code
      let t_lo = 1 / fmeas
    else
      let hi_code = code
      let t_hi = 1 / fmeas
    end
    if (t_lo > 0) & (t_hi > 0)
      let slope = (t_hi - t_lo) / (hi_code - lo_code)
    end
    if hi_code - lo_code = 1
      let code = hi_code
      let fest = 1 / t_hi
      let f_prev = 1 / t_hi
      let v_prev = vset
      let stage = 2
      if abs(f_prev / target - 1) < ftol
        let stage = 3
      else
        let vset = vset + (target - f_prev) / kv
      end
    else
      let code = code + ceil((1 / target - 1 / fmeas) / slope)
      if code <= lo_code
        let code = lo_code + 1
      end
      if code >= hi_code
        let code = hi_code - 1
      end
    end
  end
  let stage = abs(stage)
end
if (hi_code > 63) | (stage < 4)
  let failures = failures + 1
end

* RIPPLE RUN
* The post script measures the last 150 ns, one and a half ripple periods. At
* 200 steps a cycle the figure moved by 0.07 ps at tt and ss_cold, so 100 are
* used.
let settle = 30e-9
let steps = 100
if failures = 0
  alterparam code = $&code
  alterparam vctrl_set = $&vset
  alterparam rsink_set = $&rs
  alterparam ripple = 0.01005
  reset
  let tstep = 1 / (steps * fest)
  let tstop = settle + 150e-9
  tran $&tstep $&tstop 0 $&tstep
  set wr_singlescale
  set wr_vecnames
  wrdata ripple_wave.txt v(out0) v(p0) v(n0) v(vdd) v(vreg)
  let mismatch_ua = mismatch * 1e6
  echo "band = $&code"
  echo "vctrl_v = $&vset"
  echo "search_runs = $&runs"
  echo "start_mismatch_ua = $&mismatch_ua"
else
  echo "ripple: search for 700 MHz failed after $&runs runs"
end

quit
.endc
.end
