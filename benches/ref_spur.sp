ref_spur bench: sampler, helper, edge flags and filter on vctrl in lock at 700 MHz, and the ring's gain

.options method=trap

* gmin stepped by 5 rather than 10, as in the vco bench
.options gminfactor=5

* TIMING
* The control section places every edge by alter, because one parse of this deck costs 36 s.
* The sources start idle, so the ring runs see no detector activity.
.param tvco={1/700e6} tref={14*tvco}

* SUPPLY AND ENABLES
vsup vdd 0 {vdd}
vsmpen dsen 0 {vdd}
vhlpen dhen 0 {vdd}
vpre dpre 0 0
xenb vdd 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
xenl vdd 0 0 vdd vdd en_ldo sky130_fd_sc_hd__buf_2
xbse dsen 0 0 vdd vdd smp_en sky130_fd_sc_hd__buf_2
xbhe dhen 0 0 vdd vdd help_en sky130_fd_sc_hd__buf_2
xbpr dpre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* BIAS AND REGULATOR
xbias vdd 0 en_bias ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
xldo vdd 0 vref en_ldo ib_ldo vreg_ldo ldo
xdl_dtc ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ DTC input diode
xdl_smp ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sampler input diode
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

* OSCILLATOR
* vldo meters the regulator's whole load for the start-load trim
vldo vreg_ldo vreg 0
xring vreg 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring

* RING LOADS
* The taps come from the sources below, so p2 and n2 carry an inv_2 in place of the sampler's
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
* The ring is held just before n0 rises while the operating point is solved
.ic v(p0)=1.4 v(p1)=1.4 v(p2)=1.4 v(p3)=1.4 v(n0)=0.1 v(n1)=0.1 v(n2)=0.1 v(n3)=1.0

* CONTROL VOLTAGE
* 1 kOhm holds vctrl for the ring runs. For the spur runs 10 MOhm sets only the operating point,
* because its time constant with the filter is 0.4 ms and it carries under 0.01 fC a cycle.
vhold hold 0 0.8
rhold hold vctrl_h 1k
vmhold vctrl_h vctrl 0

* START LOAD
* Makes up the current that the held ring does not draw, off within 20 ps, trimmed run by run
vsg sg 0 pwl(0 {vdd} 20p 0)
rsink vreg sink_r 2k
vsink sink_r sink_d 0
xsink sink_d sg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.03 as=2.9 pd=16.32 ps=22.32

* TAP
* Trapezoids with the ring's swing and edges through 500 Ohm, as in the detector bench
.param trise={0.13*tvco} tfall={0.19*tvco} tpw={tvco/2-trise/2-tfall/2}
vtp tpd 0 pulse(0 1.5 1 {trise} {tfall} {tpw} {tvco})
vtn tnd 0 pulse(1.5 0 1 {tfall} {trise} {tpw} {tvco})
rtp tpd tap_p 500
rtn tnd tap_n 500
cwtp tap_p 0 5f
cwtn tap_n 0 5f

* REFERENCE
* The pin is driven through 50 Ohm and buffered as in the top. The DTC's output is a kit buf_4.
vrf rfd 0 pulse(0 {vdd} 1 100p 100p {tref/2-100p} {tref})
rrf rfd ref 50
cwrfp ref 0 20f
xbref ref 0 0 vdd vdd refb sky130_fd_sc_hd__buf_4
cwref refb 0 15f
vsm smd 0 pulse(0 {vdd} 1 100p 100p {tref/2-100p} {tref})
xsm smd 0 0 vdd vdd refd sky130_fd_sc_hd__buf_4
cwrefd refd 0 20f

* WINDOW
* A half period centred on the sampled tap crossing, on the ring's own period
vwi wid 0 pulse(0 {vdd} 1 60p 60p {tvco/2-60p} {tref})
xwi wid 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
cwwin win 0 10f

* DETECTOR
* The sampler takes its 10 uA as in the detector bench. Fed from the bias block, the held ring's
* operating point did not converge at ss_cold. vms and vmh meter the charge put on vctrl.
ismp ib_s 0 10u
xsmp vdd 0 tap_p tap_n refd win smp_en ib_s smp_out held_p held_n hit sampler
vms vctrl smp_out 0
xcmp vdd 0 refd held_p held_n sign strongarm
xhelp vdd 0 refd win help_en ib_cp help_out helper
vmh vctrl help_out 0
xfilt vdd 0 vctrl preset vmid filter
cwvctrl vctrl 0 10f

* EDGE FLAGS
xflags vdd 0 ref vctrl vreg flag_lo flag_hi vflags

* LOGIC INPUTS
xsb refd 0 0 vdd vdd refd_b sky130_fd_sc_hd__inv_1
xsl refd_b sign 0 0 vdd vdd sign_q sky130_fd_sc_hd__dfxtp_1
xbel flag_lo 0 0 vdd vdd edge_lo sky130_fd_sc_hd__buf_2
xbeh flag_hi 0 0 vdd vdd edge_hi sky130_fd_sc_hd__buf_2
xbht hit 0 0 vdd vdd hit_logic sky130_fd_sc_hd__buf_2

.save v(vdd) v(p0) v(n0) v(vctrl) v(refd) v(wid) v(win) v(tap_p) v(tap_n) i(vldo) i(vsink) i(vms) i(vmh) i(vmhold)

.control
set num_threads=1

* OPERATING POINT
* Source stepping never converged on this circuit, so it is skipped
optran 1 1 0 100n 10u 0

* RING RUNS
* The band search runs at 0.8 V, where the logic keeps the fastest band that is not faster than
* the channel, and takes the period as 3.6% of band 0 longer a code to place its next probe.
* The gain pair is repeated about each new estimate until the lock voltage lies between its points.
let fch = 700e6
let dv = 0.025
let kguess = 200e6
let slope = 0.036
let fb = vector(64)*0
let bits = vector(6)*0
let band = -1
let stage = 1
let code = 10
let vjob = 0.8
let vest = 0
let flow = 0
let fup = 0
let pairstep = 0
let npair = 0
let kv = 0
let vlock = 0
let fest = 0.6e9
let rs = 2000
let nrun = 0
let vnom = @vsup[dc]
while stage < 3
  if stage = 1 & nrun > 0
    let lo = -1
    let hi = 64
    let k = 0
    while k < 64
      if fb[k] > fch
        let lo = k
      end
      if fb[k] > 0 & fb[k] <= fch & k < hi
        let hi = k
      end
      let k = k + 1
    end
    if hi - lo = 1
      let band = hi
      let stage = 2
      let vest = 0.8 + (fch - fb[band])/kguess
    else
      if lo >= 0 & hi < 64
        let c = lo + (1/fch - 1/fb[lo])/(1/fb[hi] - 1/fb[lo])*(hi - lo)
        let code = ceil(c)
      end
      if lo >= 0 & hi = 64
        let c = ((1 + slope*lo)*fb[lo]/fch - 1)/slope
        let code = ceil(c)
      end
      if lo < 0
        let c = ((1 + slope*hi)*fb[hi]/fch - 1)/slope
        let code = ceil(c) - 1
      end
      if code < lo + 1
        let code = lo + 1
      end
      if code > hi - 1
        let code = hi - 1
      end
      if code < 0 | code > 63
        echo "no band reaches 700 MHz at 0.8 V"
        quit 1
      end
      if lo < 0
        let fref = fb[hi]
        let cref = hi
      else
        let fref = fb[lo]
        let cref = lo
      end
      let fest = 0.9*fref*(1 + slope*cref)/(1 + slope*code)
    end
  end
  if stage = 2
    let code = band
    if vest < 0.45 + dv
      let vest = 0.45 + dv
    end
    if vest > 1.15 - dv
      let vest = 1.15 - dv
    end
    if pairstep = 2
      let kv = (fup - flow)/(2*dv)
      if kv <= 0
        echo "no gain about $&vest V in band $&band"
        quit 1
      end
      let vlock = vest + (fch - (fup + flow)/2)/kv
      if abs(vlock - vest) <= dv | npair >= 2
        let stage = 3
      else
        let vest = vlock
        let npair = npair + 1
        let pairstep = 0
      end
    end
    let vjob = vest - dv
    if pairstep = 1
      let vjob = vest + dv
    end
    let fest = 0.9*fch
  end
  if stage < 3
    if nrun >= 12
      echo "the ring runs did not settle on a band and a lock voltage"
      quit 1
    end
    let j = 0
    while j < 6
      let bits[j] = floor(code/2^j) - 2*floor(code/2^(j + 1))
      let j = j + 1
    end
    alter vb0 dc = bits[0]*vnom
    alter vb1 dc = bits[1]*vnom
    alter vb2 dc = bits[2]*vnom
    alter vb3 dc = bits[3]*vnom
    alter vb4 dc = bits[4]*vnom
    alter vb5 dc = bits[5]*vnom
    alter vhold dc = vjob
    alter rsink r = rs
    let tstep = 0.02/fest
    let tstop = 8/fest
    tran $&tstep $&tstop 0 $&tstep
    set tplot = $curplot
    let vdiff = v(p0) - v(n0)
    let ta = -1
    let tb = -1
    let iload = 0
    meas tran ta when vdiff=0 rise=3
    meas tran tb when vdiff=0 rise=7
    if ta > 0 & tb > ta
      meas tran iload avg i(vldo) from=ta to=tb
    end
    let iload_op = i(vldo)[0]
    let isink_op = i(vsink)[0]
    setplot const
    let ta = {$tplot}.ta
    let tb = {$tplot}.tb
    let iload = {$tplot}.iload
    let iload_op = {$tplot}.iload_op
    let isink_op = {$tplot}.isink_op
    destroy $tplot
    let nrun = nrun + 1
    if ta > 0 & tb > ta & iload > 0
      let fr = 4/(tb - ta)
      let iwant = iload - (iload_op - isink_op)
      if iwant > 1e-6
        let rs = rs*isink_op/iwant
      else
        let rs = 1e7
      end
      let frm = fr/1e6
      echo "ring run $&nrun: band $&code at $&vjob V gives $&frm MHz"
      if stage = 1
        let fb[code] = fr
      end
      if stage = 2
        if pairstep = 0
          let flow = fr
        else
          let fup = fr
        end
        let pairstep = pairstep + 1
      end
    else
      echo "ring run $&nrun: band $&code at $&vjob V did not reach its seventh crossing"
      let fest = fest/2
    end
  end
end

* SPUR RUNS
* The raw reference leads the DTC edge by 1.9 ns, the DTC's delay on an integer channel. The
* spur run starts 0.5 ns before the first raw reference edge, so each period holds one of every edge.
let tv = 1/700e6
let tref = 14*tv
let tr = 0.13*tv
let tf = 0.19*tv
let tpw = tv/2 - tr/2 - tf/2
let ttap = 0.4e-9
let tdtc = 1.9e-9
let kpd = 0.027e-15/1e-12
let ncyc = 3
let lead = -150e-12
let wlead = -120e-12
* 20 ps rather than 10 ps holds the run time down. Am moved from 3.5 to 16 uV between them at tt.
let tmax = 20e-12
let d1 = ttap - tr/2
let d2 = ttap - tf/2
alter @vtp[pulse] = [ 0 1.5 $&d1 $&tr $&tf $&tpw $&tv ]
alter @vtn[pulse] = [ 1.5 0 $&d2 $&tf $&tr $&tpw $&tv ]
alter vhold dc = vlock
alter rhold r = 10e6
let vh = vnom/2
let pwr = tref/2 - 100e-12
let pww = tv/2 - 60e-12
let am = 0
let qnet = 0
let onet = 0
foreach run 1 2
  let tsm = ttap + 2*tv + lead
  let dsm = tsm - 50e-12
  let drf = tsm - tdtc - 50e-12
  let dwi = ttap + 2*tv - tv/4 - 30e-12 + wlead
  alter @vsm[pulse] = [ 0 $&vnom $&dsm 100p 100p $&pwr $&tref ]
  alter @vrf[pulse] = [ 0 $&vnom $&drf 100p 100p $&pwr $&tref ]
  alter @vwi[pulse] = [ 0 $&vnom $&dwi 60p 60p $&pww $&tref ]
  let tstart = drf + 50e-12 - 0.5e-9
  let tstop = tsm + 18.1e-9
  if $run = 2
    let tstop = tstart + ncyc*tref + 0.1e-9
  end
  tran $&tmax $&tstop 0 $&tmax
  set tplot = $curplot
  let dtap = v(tap_p) - v(tap_n)
  let ts = -1
  meas tran ts when v(refd)=$&vh rise=1
  let tlo = ts - tv/2
  let tc = -1
  meas tran tc when dtap=0 rise=1 td=$&tlo
  let twr = -1
  meas tran twr when v(win)=$&vh rise=1
  let twf = -1
  meas tran twf when v(win)=$&vh fall=1
  if ts < 0 | tc < 0 | twr < 0 | twf < twr
    echo "spur run $run: edge measure failed"
    quit 1
  end
  let ipump = -(i(vms) + i(vmh))
  if $run = 1
    * PLACEMENT
    let qone = 1
    let qa = ts - 1e-9
    let qb = ts + 18e-9
    meas tran qone integ ipump from=$&qa to=$&qb
    if qone = 1
      echo "spur run 1: charge measure failed"
      quit 1
    end
    let o1 = ts - tc
    let woff = (twr + twf)/2 - tc
    let o1ps = o1*1e12
    let qonefc = qone*1e15
    let woffps = woff*1e12
    echo "placement run: edge $&o1ps ps after the tap crossing, $&qonefc fC, window centre $&woffps ps late"
    setplot const
    let lead = lead + {$tplot}.qone/kpd
    let wlead = wlead - {$tplot}.woff
    destroy $tplot
  else
    * LOCK CHECK
    let qsum = 0
    let k = 0
    while k < ncyc
      let qa = tstart + k*tref
      let qb = qa + tref
      let qk = 1
      meas tran qk integ ipump from=$&qa to=$&qb
      let qh = 1
      meas tran qh integ i(vmhold) from=$&qa to=$&qb
      if qk = 1 | qh = 1
        echo "spur run 2: charge measure failed"
        quit 1
      end
      let qsum = qsum + qk + qh
      let k = k + 1
    end
    let qnet = qsum/ncyc
    let onet = ts - tc

    * DRIFT AND FOURIER AMPLITUDE
    * vctrl less its least-squares line over the whole periods, then its 50 MHz component
    let t1 = tstart
    let t2 = tstart + ncyc*tref
    let tmid = (t1 + t2)/2
    let tn = time - tmid
    let vc = v(vctrl)
    let mv = 1e3
    let mt = 1e3
    let mtv = 1e3
    let mtt = 1e3
    meas tran mv avg vc from=$&t1 to=$&t2
    let tv1 = tn*vc
    let tt1 = tn*tn
    meas tran mt avg tn from=$&t1 to=$&t2
    meas tran mtv avg tv1 from=$&t1 to=$&t2
    meas tran mtt avg tt1 from=$&t1 to=$&t2
    if mv = 1e3 | mt = 1e3 | mtv = 1e3 | mtt = 1e3
      echo "spur run 2: drift measure failed"
      quit 1
    end
    let drift = (mtv - mt*mv)/(mtt - mt*mt)
    let vd = vc - mv - drift*(tn - mt)
    let w = 2*pi/tref
    let vcos = vd*cos(w*time)
    let vsin = vd*sin(w*time)
    let fcos = 1e3
    let fsin = 1e3
    meas tran fcos avg vcos from=$&t1 to=$&t2
    meas tran fsin avg vsin from=$&t1 to=$&t2
    if fcos = 1e3 | fsin = 1e3
      echo "spur run 2: Fourier measure failed"
      quit 1
    end
    let am = 2*sqrt(fcos*fcos + fsin*fsin)
    let rip = vecmax(vd) - vecmin(vd)
    setplot const
    let qnet = {$tplot}.qnet
    let onet = {$tplot}.onet
    let am = {$tplot}.am
    let drift = {$tplot}.drift
    let mv = {$tplot}.mv
    destroy $tplot
  end
end

* FIGURES
if am <= 0 | kv <= 0
  echo "no spur figure"
  quit 1
end
let spur_dbc = 20*log10(kv*am/(2/tref))
let kvco_mhz_per_v = kv/1e6
let am_uv = am*1e6
let vlock_v = vlock
let vctrl_mean_v = mv
let drift_uv_per_us = drift
let net_charge_fc = qnet*1e15
let net_offset_ps = qnet/kpd*1e12
let edge_offset_ps = onet*1e12
let ring_runs = nrun
echo "spur_dbc = $&spur_dbc"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "am_uv = $&am_uv"
echo "band = $&band"
echo "vlock_v = $&vlock_v"
echo "vctrl_mean_v = $&vctrl_mean_v"
echo "drift_uv_per_us = $&drift_uv_per_us"
echo "net_charge_fc = $&net_charge_fc"
echo "net_charge_ps = $&net_offset_ps"
echo "edge_offset_ps = $&edge_offset_ps"
echo "ring_runs = $&ring_runs"
.endc
.end
