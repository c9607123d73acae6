quadrature bench: quarter-period spacing of the buffered phases at 700 MHz, no trim

.options method=trap
.options noopiter gminfactor=5

* RUN END
* A run ends at the eleventh rising crossing of out0 against out4, after the
* last edge that is measured.
.options autostop
.meas tran tcross_end when v(out0)=v(out4) rise=11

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
vldo vreg_ldo vreg 0

* BAND BITS
* Set by the band search below.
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
vctl ctl 0 0.91
rctl ctl vctrl 1k

* OSCILLATOR
xring vreg 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring

* DIVIDER, TAP AND DUMMY INPUTS
* Every node sees one kit inv_2 as in the loop top. Each inv_2 drives a second
* one here in place of the divider, sampler or dummy stage behind it, which
* changes its input's Miller share by an estimated fraction of a femtofarad.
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

* START STATE
* The ring is held just before n0 rises while the operating point is solved,
* with n3 part-way so that the held ring draws less than the running one.
.ic v(p0)=1.4 v(p1)=1.4 v(p2)=1.4 v(p3)=1.4 v(n0)=0.1 v(n1)=0.1 v(n2)=0.1 v(n3)=1.0

* BAND PLATES
* Every plate starts where the running ring leaves an open one, 0.912 of its
* node less a millivolt. An open plate started elsewhere creeps back through
* its switch junction for microseconds, unevenly on the p and n sides. A
* closed plate is emptied by its switch within a few tens of picoseconds.
.ic v(xring.p0_0)=1.2758 v(xring.p0_1)=1.2758 v(xring.p0_2)=1.2758 v(xring.p0_3)=1.2758 v(xring.p0_4)=1.2758 v(xring.p0_5)=1.2758
.ic v(xring.p1_0)=1.2758 v(xring.p1_1)=1.2758 v(xring.p1_2)=1.2758 v(xring.p1_3)=1.2758 v(xring.p1_4)=1.2758 v(xring.p1_5)=1.2758
.ic v(xring.p2_0)=1.2758 v(xring.p2_1)=1.2758 v(xring.p2_2)=1.2758 v(xring.p2_3)=1.2758 v(xring.p2_4)=1.2758 v(xring.p2_5)=1.2758
.ic v(xring.p3_0)=1.2758 v(xring.p3_1)=1.2758 v(xring.p3_2)=1.2758 v(xring.p3_3)=1.2758 v(xring.p3_4)=1.2758 v(xring.p3_5)=1.2758
.ic v(xring.n0_0)=0.0902 v(xring.n0_1)=0.0902 v(xring.n0_2)=0.0902 v(xring.n0_3)=0.0902 v(xring.n0_4)=0.0902 v(xring.n0_5)=0.0902
.ic v(xring.n1_0)=0.0902 v(xring.n1_1)=0.0902 v(xring.n1_2)=0.0902 v(xring.n1_3)=0.0902 v(xring.n1_4)=0.0902 v(xring.n1_5)=0.0902
.ic v(xring.n2_0)=0.0902 v(xring.n2_1)=0.0902 v(xring.n2_2)=0.0902 v(xring.n2_3)=0.0902 v(xring.n2_4)=0.0902 v(xring.n2_5)=0.0902
.ic v(xring.n3_0)=0.9110 v(xring.n3_1)=0.9110 v(xring.n3_2)=0.9110 v(xring.n3_3)=0.9110 v(xring.n3_4)=0.9110 v(xring.n3_5)=0.9110

* START LOAD
* The held ring draws about 0.5 mA less from vreg than the running one at tt.
* This load makes up the difference at the operating point and is switched
* off within 20 ps.
vsg sg 0 pwl(0 {vdd} 20p 0)
rsink vreg sink_r 3.1k
vsink sink_r sink_d 0
xsink sink_d sg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.03 as=2.9 pd=16.32 ps=22.32

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vreg) i(vldo) i(vsink)
let vnom = @vsup[dc]
let half = vnom / 2
let period_target = 1428.6e-12
let tolerance = 0.02
let search_tolerance = 0.015
let period_search = period_target * 1.0025

* BAND SEARCH
* Band 8 at 0.91 V gives 700 MHz at tt. A sample whose regulator sits
* elsewhere is moved to the band that the loop's search would choose, first
* along the tt slope scaled to the measured period, then along the slope
* between its own two runs. These runs read only the period, so they take a
* 28 ps step. Each also trims the start load to the regulator current that the
* running ring draws in this sample, because a start load sized for tt alone
* let the period drift by 8% over the first 40 cycles. A band is taken once
* its run is within 1.5% of 700 MHz and started within 50 uA. The measured run
* must then be within 2%, because the coarse step reads the period about 0.25%
* long. The search aims at a period 0.25% long for the same reason, because a
* sample between two bands could otherwise settle on the band that the
* measured run puts just beyond 2% and never try the other one.
let band = 8
let period_tt = 1428.6e-12
let slope_tt = 38e-12
let band_last = -1
let sink_ohms = 3100
let period_last = 0
let found = 0
let tries = 0
let bitval = vector(6)
while tries < 5
  let j = 0
  while j < 6
    let bitval[j] = floor(band / 2^j) - 2 * floor(band / 2^(j + 1))
    let j = j + 1
  end
  alter vb0 dc = bitval[0] * vnom
  alter vb1 dc = bitval[1] * vnom
  alter vb2 dc = bitval[2] * vnom
  alter vb3 dc = bitval[3] * vnom
  alter vb4 dc = bitval[4] * vnom
  alter vb5 dc = bitval[5] * vnom
  tran 28p 40n 0 28p
  set tplot = $curplot
  let s0 = v(out0) - half
  let ta = -1
  let tb = -1
  meas tran ta when s0=0 rise=5
  meas tran tb when s0=0 rise=9
  let vreg_run = mean(v(vreg))
  let load_op = i(vldo)[0]
  let sink_op = i(vsink)[0]
  let load_run = 0
  if (ta > 0) & (tb > ta)
    meas tran load_run avg i(vldo) from=$&ta to=$&tb
  end
  setplot const
  let ta = {$tplot}.ta
  let tb = {$tplot}.tb
  let vreg_run = {$tplot}.vreg_run
  let load_op = {$tplot}.load_op
  let sink_op = {$tplot}.sink_op
  let load_run = {$tplot}.load_run
  destroy $tplot

  let tries = tries + 1
  if (ta > 0) & (tb > ta)
    let period = (tb - ta) / 4
    let frequency_mhz = 1e-6 / period
    let start_error_ua = (load_op - load_run) * 1e6
    echo "band $&band: $&frequency_mhz MHz, vreg $&vreg_run V, start load $&start_error_ua uA out"

    * In a sample whose regulator is in dropout the held ring draws more than
    * the running one, which no sink can make up, and there is no regulation
    * loop to upset. Its start load is switched off and counts as trimmed.
    let sink_want = load_run - (load_op - sink_op)
    let trimmed = abs(start_error_ua) lt 50
    if sink_want > 1e-6
      let sink_ohms = sink_ohms * sink_op / sink_want
    else
      let sink_ohms = 1e7
      let trimmed = 1
    end
    alter rsink r = sink_ohms
    let near = abs(period_search / period - 1) lt search_tolerance
    if near & trimmed
      let found = 1
      let tries = 5
    else
      let band_next = band
      if near = 0
        if (band_last < 0) | (band_last = band)
          let slope = slope_tt * period / period_tt
        else
          let slope = (period - period_last) / (band - band_last)
        end
        let band_next = floor(band + (period_search - period) / slope + 0.5)
        let band_next = band_next * (band_next gt 0)
        let band_next = band_next + (63 - band_next) * (band_next gt 63)
      end
      if (band_next = band) & trimmed
        let tries = 5
      end
      let band_last = band
      let period_last = period
      let band = band_next
    end
  else
    echo "band $&band: no steady oscillation, vreg $&vreg_run V"
    let tries = 5
  end
end

* MEASURED RUN
* The spacing needs a finer step than the period. At 28 ps it read up to
* 0.4 ps off the 7 ps result, and at 10 ps within 0.03 ps.
if found = 1
  tran 10p 40n 0 10p
  set tplot = $curplot
  let s0 = v(out0) - half
  let s1 = v(out1) - half
  let s2 = v(out2) - half
  let s3 = v(out3) - half
  let s4 = v(out4) - half
  let s5 = v(out5) - half
  let s6 = v(out6) - half
  let s7 = v(out7) - half

  * EDGES
  * Cycles 5 to 9 of out0 are measured, after the start has settled. Each
  * spacing runs from a rising edge of one output to the next rising edge of
  * the output a quarter period later, averaged over four cycles and scaled
  * to the 1428.6 ps period.
  let ta = -1
  let tb = -1
  meas tran ta when s0=0 rise=5
  meas tran tb when s0=0 rise=9
  let spacing = vector(8)
  let misses = 0
  let period = 0
  if (ta > 0) & (tb > ta)
    let period = (tb - ta) / 4
    foreach k 0 1 2 3 4 5 6 7
      let next = $k + 2 - 8 * floor(($k + 2) / 8)
      set j = "$&next"
      let total = 0
      let c = 1
      while c < 5
        let tk = -1
        let tj = -1
        meas tran tk when s$k=0 rise=$&c td=$&ta
        if tk > ta
          meas tran tj when s$j=0 rise=1 td=$&tk
        end
        if (tk > ta) & (tj > tk)
          let total = total + tj - tk
        else
          let misses = misses + 1
        end
        let c = c + 1
      end
      let spacing[$k] = total / 4 * period_target / period
    end
  else
    let misses = 1
  end
  setplot const
  let period = {$tplot}.period
  let misses = {$tplot}.misses
  let spacing = {$tplot}.spacing
  destroy $tplot
  if misses > 0
    let found = 0
    echo "band $&band: edges missing in the measured run"
  else
    if abs(period_target / period - 1) > tolerance
      let found = 0
    end
  end
end

* FIGURES
* Every spacing is printed under the one name, eight a sample: p0 to p2, p1
* to p3, p2 to n0, p3 to n1, n0 to n2, n1 to n3, n2 to p0 and n3 to p1.
if found = 1
  let frequency_mhz = 1e-6 / period
  echo "quad_band = $&band"
  echo "quad_frequency_mhz = $&frequency_mhz"
  let k = 0
  while k < 8
    let value = spacing[k] * 1e12
    echo "spacing_ps = $&value"
    let k = k + 1
  end
else
  echo "no band within 2% of 700 MHz, so no spacing is measured"
end

* Batch mode would otherwise run the circuit once more after this section and
* report the run-end measure as failed.
quit
.endc
.end
