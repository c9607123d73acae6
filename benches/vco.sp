vco bench: regulator and ring with the loop-top loads, every band at both ends of the control window

.options method=trap

* The plain Newton attempt at the held operating point never converges, so it
* is skipped, and gmin is stepped by 5 rather than 10, which saves about a
* third of the iterations there.
.options noopiter gminfactor=5

* RUN END
* A run ends at the seventh rising crossing, the last edge that is measured.
.options autostop
.meas tran tcross_end when v(p0)=v(n0) rise=7

* SUPPLY AND ENABLES
vsup vdd 0 {vdd}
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
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
vb4 d4 0 0
vb5 d5 0 0
xbb0 d0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1 d1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb2 d2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb3 d3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbb4 d4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbb5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
vctl ctl 0 0.45
rctl ctl vctrl 1k

* OSCILLATOR
* vldo and vring measure the regulator's whole load and the ring's share of it.
vldo vreg_ldo vreg 0
vring vreg vreg_ring 0
xring vreg_ring 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring

* START STATE
* The operating point of a symmetric ring is its metastable point, so the
* eight nodes are held just before n0 rises while it is solved. n3 is held
* part-way so that the held state draws less from vreg than the running ring.
.ic v(p0)=1.4 v(p1)=1.4 v(p2)=1.4 v(p3)=1.4 v(n0)=0.1 v(n1)=0.1 v(n2)=0.1 v(n3)=1.0

* START LOAD
* The regulator settles in microseconds, so it must start at the current the
* running ring draws. This load makes up the difference at the operating point
* and is switched off within 20 ps. The sweep trims rsink run by run.
vsg sg 0 pwl(0 {vdd} 20p 0)
rsink vreg sink_r 2k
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
save v(p0) v(n0) v(vdd) v(vreg) i(vldo) i(vring) i(vsink)

* OPERATING POINT
op
set opplot = $curplot
let vdd_op = v(vdd)
let vreg_op = v(vreg)
setplot const
let vnom = {$opplot}.vdd_op
let vreg_v = {$opplot}.vreg_op
destroy $opplot

* JOBS
* Runs 0 to 127 sweep every band at 1.15 V, then every band at 0.45 V, so the
* load changes little from one run to the next. Runs 128 to 132 follow at the
* band nearest 700 MHz: control at 0.7, 0.8 and 0.9 V, then 0.8 V with the
* supply 50 mV either side of nominal.
let nband = 64
let njob = 2 * nband + 5
let job_band = vector(njob)
let job_vctl = vector(njob)
let job_vsup = vector(njob)
let job_f = vector(njob)
let job_iring = vector(njob)
let k = 0
while k < nband
  let job_band[k] = k
  let job_vctl[k] = 1.15
  let job_band[k + nband] = k
  let job_vctl[k + nband] = 0.45
  let k = k + 1
end
let job_vsup = vnom + 0 * job_vsup
let bitval = vector(6)
let fest = 0.9e9
let rs = 2000
let failures = 0
let mismatch_max = 0
let b700 = 0

* RUNS
* A run that does not reach its seventh rising crossing is repeated twice as long.
* A run whose regulator start is still 50 uA out after three tries counts as
* failed, because the drifting vreg would move its frequency by about 0.1%.
let n = 0
while n < njob
  if n = 2 * nband
    let fhi = job_f[0, nband - 1] / 1e6
    let flo = job_f[nband, 2 * nband - 1] / 1e6
    let fcentre = sqrt(flo * fhi)
    let dist = abs(fcentre - 700)
    let dmin = vecmin(dist)
    let b700 = -1
    let k = 0
    while k < nband
      if (dist[k] = dmin) & (b700 < 0)
        let b700 = k
      end
      let k = k + 1
    end
    let k = 2 * nband
    while k < njob
      let job_band[k] = b700
      let job_vctl[k] = 0.8
      let k = k + 1
    end
    let job_vctl[2 * nband] = 0.7
    let job_vctl[2 * nband + 2] = 0.9
    let job_vsup[2 * nband + 3] = vnom + 0.05
    let job_vsup[2 * nband + 4] = vnom - 0.05
  end

  let code = job_band[n]
  let j = 0
  while j < 6
    let bitval[j] = floor(code / 2^j) - 2 * floor(code / 2^(j + 1))
    let j = j + 1
  end
  alter vb0 dc = bitval[0] * vnom
  alter vb1 dc = bitval[1] * vnom
  alter vb2 dc = bitval[2] * vnom
  alter vb3 dc = bitval[3] * vnom
  alter vb4 dc = bitval[4] * vnom
  alter vb5 dc = bitval[5] * vnom
  alter vctl dc = job_vctl[n]
  alter vsup dc = job_vsup[n]

  let tries = 0
  let fmeas = 0
  let mismatch = 0
  while tries < 3
    alter rsink r = rs
    let tstep = 0.02 / fest
    let tstop = 8.5 / fest
    tran $&tstep $&tstop 0 $&tstep
    set tplot = $curplot
    let vdiff = v(p0) - v(n0)
    let tcross_a = 0
    let tcross_b = 0
    let iload = 0
    let iring = 0
    meas tran tcross_a when vdiff=0 rise=3
    meas tran tcross_b when vdiff=0 rise=7
    if (tcross_a > 0) & (tcross_b > tcross_a)
      meas tran iload avg i(vldo) from=tcross_a to=tcross_b
      meas tran iring avg i(vring) from=tcross_a to=tcross_b
    end
    let iload_op = i(vldo)[0]
    let isink_op = i(vsink)[0]
    setplot const
    let ta = {$tplot}.tcross_a
    let tb = {$tplot}.tcross_b
    let iload = {$tplot}.iload
    let iring = {$tplot}.iring
    let iload_op = {$tplot}.iload_op
    let isink_op = {$tplot}.isink_op
    destroy $tplot

    let fmeas = 0
    let tries = tries + 1
    if (ta > 0) & (tb > ta) & (iload > 0)
      let fmeas = 4 / (tb - ta)
      let fest = fmeas
      let job_iring[n] = iring
      let mismatch = iload_op - iload
      let isink_want = iload - (iload_op - isink_op)
      if isink_want > 1e-6
        let rs = rs * isink_op / isink_want
      else
        let rs = 1e7
      end
      if abs(mismatch) < 20e-6
        let tries = 3
      end
    else
      let fest = fest / 2
    end
  end
  if (fmeas = 0) | (abs(mismatch) > 50e-6)
    let failures = failures + 1
  end
  if abs(mismatch) > mismatch_max
    let mismatch_max = abs(mismatch)
  end
  let job_f[n] = fmeas
  let fjob = fmeas / 1e6
  let vjob = job_vctl[n]
  echo "run $&n band $&code vctrl $&vjob: $&fjob MHz"
  let n = n + 1
end
alter vsup dc = vnom

* SWEEP FIGURES
* Band k+1 is the slower one, so its top must reach above the bottom of band k.
let band = job_band[0, nband - 1]
let fhi = job_f[0, nband - 1] / 1e6
let flo = job_f[nband, 2 * nband - 1] / 1e6
setplot new
set tuneplot = $curplot
let band_code = const.band
let f_low_mhz = const.flo
let f_high_mhz = const.fhi
setscale band_code
wrdata vco_tuning.txt f_low_mhz f_high_mhz
setplot const
destroy $tuneplot
let overlap = (fhi[1, nband - 1] - flo[0, nband - 2]) / flo[0, nband - 2] * 100
let fmin_mhz = vecmin(flo)
let fmax_mhz = vecmax(fhi)
let overlap_pct = vecmin(overlap)

* GAIN AND SUPPLY FIGURES
let r = 2 * nband
let kvco_mhz_per_v = (job_f[r + 2] - job_f[r]) / 0.2 / 1e6
let supply_gain_per_v = (job_f[r + 3] - job_f[r + 4]) / job_f[r + 1] / 0.1
let f_band700_mhz = job_f[r + 1] / 1e6
let iring_ma = job_iring[r + 1] * 1e3
let start_mismatch_ua = mismatch_max * 1e6

echo "band_sweep_failures = $&failures"
echo "start_mismatch_ua = $&start_mismatch_ua"
if failures = 0
  echo "fmin_mhz = $&fmin_mhz"
  echo "fmax_mhz = $&fmax_mhz"
  echo "overlap_pct = $&overlap_pct"
  echo "band_700 = $&b700"
  echo "f_band700_mhz = $&f_band700_mhz"
  echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
  echo "supply_gain_per_v = $&supply_gain_per_v"
  echo "iring_ma = $&iring_ma"
end

* Batch mode would otherwise run the circuit once more after this section and
* report the run-end measure as failed.
quit
.endc
.end
