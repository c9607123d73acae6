detector bench: sampler and StrongARM against a stepped tap phase

* TIMING
* smp runs at fourteen tap periods plus a step, so each reference edge lands one step later on the tap
.param tvco={1/696.875e6} tref={14*tvco} ttap=1n
.param off0=0 dstep=0 tcal=0 winamp={vdd}
.param tsmp={ttap+tref+off0+tcal}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vring vring 0 1.5
vsup vdd vds 0
vsac vdd vda 0
vsad vdd vdt 0
ibias ibias 0 10u
vctl iout 0 0.8

* TAP
* Kit inverters on a 1.5 V rail with ring-node loading give the ring's swing and about 250 ps edges
vtp tpd 0 pulse(1.5 0 {ttap-30p} 60p 60p {tvco/2-60p} {tvco})
vtn tnd 0 pulse(0 1.5 {ttap-30p} 60p 60p {tvco/2-60p} {tvco})
xtp tpd 0 0 vring vring tap_p sky130_fd_sc_hd__inv_2
xtn tnd 0 0 vring vring tap_n sky130_fd_sc_hd__inv_2
ctp tap_p 0 18f
ctn tap_n 0 18f

* REFERENCE, WINDOW AND ENABLE
vsm smd 0 pulse(0 {vdd} {tsmp-50p} 100p 100p {tref/2-100p} {tref+dstep})
xsm smd 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
vwi wid 0 pulse(0 {winamp} {ttap+tref-tvco/4-100p} 60p 60p {tvco/2-60p} {tref})
xwi wid 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
ven end 0 {vdd}
xen end 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* DETECTOR
xs vds 0 tap_p tap_n smp win en ibias iout held_p held_n hit sampler
xhl hit 0 0 vdd vdd hitq sky130_fd_sc_hd__buf_2
xc vda 0 smp held_p held_n sign strongarm
xsb smp 0 0 vdd vdd smpb sky130_fd_sc_hd__inv_1
xsl smpb sign 0 0 vdd vdd signq sky130_fd_sc_hd__dfxtp_1

* DECISION AT 1 MV
vdp dpd 0 pwl(0 1.2505 {ttap+1.5*tref} 1.2505 {ttap+1.5*tref+50p} 1.2495 {ttap+2.5*tref} 1.2495
+ {ttap+2.5*tref+50p} 1.2505 {ttap+3.5*tref} 1.2505 {ttap+3.5*tref+50p} 1.2495)
vdn dnd 0 1.25
rdp dpd dp 2k
rdn dnd dn 2k
cdp dp 0 50f
cdn dn 0 50f
xct vdt 0 smp dp dn dsign strongarm
xtl dsign 0 0 vdd vdd dsl sky130_fd_sc_hd__inv_1

.save v(vdd) v(smp) v(tap_p) v(tap_n) v(held_p) v(held_n) i(vctl) v(sign) v(dsign) v(xs.pon) v(xct.cke) i(vsup) i(vsac)

.control
set num_threads=1
option method=trap

* results of every reference cycle, kept in the constant plot across runs
let tv = 1/696.875e6
let off = vector(40)*0
let qc = vector(40)*0
let vd = vector(40)*0
let sg = vector(40)*0
let inwin = vector(40)*0
let n = 0
let pw = 0
let pwr = 0
let dsum = 0
let esum = 0
let dn = 0
let ncyc = 0
let wflag = 1

* delays of the tap and smp paths, so the sweeps start where intended
tran 10p 25n
let vh = v(vdd)[0]/2
let dtap = v(tap_p)-v(tap_n)
let ts = -1
meas tran ts when v(smp)=$&vh rise=1
let tlo = ts-const.tv/2
let tc = -1
meas tran tc when dtap=0 rise=1 td=$&tlo
if ts lt 0 or tc lt 0
  echo "calibration failed"
  quit 1
end
let tcl = tc-ts
alterparam tcal=$&tcl

* coarse sweep, fine sweep near zero, and window low
foreach run 1 2 3
  if $run = 1
    let o0 = -0.165*const.tv
    let stp = 0.015*const.tv
    let const.ncyc = 22
    let wa = v(vdd)[0]
  end
  if $run = 2
    let o0 = -4.5e-12
    let stp = 1e-12
    let const.ncyc = 9
    let wa = v(vdd)[0]
  end
  if $run = 3
    let o0 = -0.08*const.tv
    let stp = 0.04*const.tv
    let const.ncyc = 5
    let const.wflag = 0
    let wa = 0
  end
  alterparam off0=$&o0
  alterparam dstep=$&stp
  alterparam winamp=$&wa
  reset
  let tstop = (const.ncyc+1.6)*14*const.tv
  tran 10p $&tstop
  let tv = const.tv
  let vh = v(vdd)[0]/2
  let dtap = v(tap_p)-v(tap_n)
  let vdiff = v(held_p)-v(held_n)
  let k = 2
  while k le const.ncyc
    let ts = -1
    meas tran ts when v(smp)=$&vh rise=$&k
    let tlo = ts-tv/2
    let tc = -1
    meas tran tc when dtap=0 rise=1 td=$&tlo
    if ts lt 0 or tc lt 0
      echo "cycle measure failed"
      quit 1
    end
    let te = ts+4e-9
    let qv = 0
    meas tran qv integ i(vctl) from=$&ts to=$&te
    let tp = ts+0.5e-9
    meas tran tp when v(xs.pon)=$&vh rise=1 td=$&ts
    let tm = tp+50e-12
    let vdv = 0
    meas tran vdv find vdiff at=$&tm
    let tsg = ts+8e-9
    let sv = -1
    meas tran sv find v(sign) at=$&tsg
    let i = const.n
    let const.off[i] = ts-tc
    let const.qc[i] = qv
    let const.vd[i] = vdv
    let const.sg[i] = sv
    let const.inwin[i] = const.wflag
    let const.n = const.n+1
    let k = k+1
  end
  if $run = 1
    let pwv = 0
    meas tran pwv trig v(xs.pon) val=$&vh rise=2 targ v(xs.pon) val=$&vh fall=2
    let const.pw = pwv
    let t0 = 2*14*tv
    let t1 = (const.ncyc+1)*14*tv
    let iav = 0
    meas tran iav avg i(vsup) from=$&t0 to=$&t1
    let icv = 0
    meas tran icv avg i(vsac) from=$&t0 to=$&t1
    let const.pwr = (iav+icv)*v(vdd)[0]
    let j = 2
    while j le 4
      let tj = -1
      meas tran tj when v(smp)=$&vh rise=$&j
      let tq = -1
      meas tran tq when v(dsign)=$&vh cross=1 td=$&tj
      let tk = -1
      meas tran tk when v(xct.cke)=$&vh rise=1 td=$&tj
      if tj gt 0 and tq gt tj and tk gt tj
        let const.dsum = const.dsum+tq-tj
        let const.esum = const.esum+tk-tj
        let const.dn = const.dn+1
      end
      let j = j+1
    end
  end
end

* FIGURES
setplot const
echo "cycle table: offset ps, charge fC, held difference mV, comparator"
let i = 0
while i lt n
  let o1 = off[i]*1e12
  let q1 = qc[i]*1e15
  let v1 = vd[i]*1e3
  let s1 = sg[i] gt 0.9
  echo "  $&o1  $&q1  $&v1  $&s1"
  let i = i+1
end
let nn = n
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let cnt = 0
let vx = 0
let vxx = 0
let vxy = 0
let i = 0
while i lt nn
  if inwin[i] gt 0.5 and abs(off[i]) le 0.031*tv
    let sx = sx+off[i]
    let sy = sy+qc[i]
    let sxx = sxx+off[i]*off[i]
    let sxy = sxy+off[i]*qc[i]
    let vx = vx+vd[i]
    let vxx = vxx+vd[i]*vd[i]
    let vxy = vxy+vd[i]*qc[i]
    let cnt = cnt+1
  end
  let i = i+1
end
if cnt lt 4
  echo "too few cycles near zero"
  quit 1
end
let slope = (cnt*sxy-sx*sy)/(cnt*sxx-sx*sx)
let icpt = (sy-slope*sx)/cnt
let qpv = (cnt*vxy-vx*sy)/(cnt*vxx-vx*vx)

* linear range: widest span around zero where every cycle stays within 10% of the fit
let lim = 1
let i = 0
while i lt nn
  if inwin[i] gt 0.5 and abs(off[i]) gt 0.02*tv
    let fit = icpt+slope*off[i]
    if abs(qc[i]-fit) gt 0.1*abs(fit)
      if abs(off[i]) lt lim
        let lim = abs(off[i])
      end
    end
  end
  let i = i+1
end
let lr = 0
let i = 0
while i lt nn
  if inwin[i] gt 0.5 and abs(off[i]) lt lim and abs(off[i]) gt lr
    let lr = abs(off[i])
  end
  let i = i+1
end

* sign rule: early smp sources charge and gives 0, late smp sinks and gives 1
let nerr = 0
let qout = 0
let i = 0
while i lt nn
  if inwin[i] gt 0.5
    if off[i] lt -2e-12
      if qc[i] le 0 or sg[i] gt 0.9
        let nerr = nerr+1
      end
    end
    if off[i] gt 2e-12
      if qc[i] ge 0 or sg[i] lt 0.9
        let nerr = nerr+1
      end
    end
  else
    if abs(qc[i]) gt abs(qout)
      let qout = qc[i]
    end
  end
  let i = i+1
end

let kpd = -slope*1e15*1e-12
let zero = -icpt/slope*1e12
let lrp = lr/tv*100
let pul = pw*1e12
let gmv = -qpv/pw*1e6
let qvf = -qpv*1e15
let hslope = kpd/qvf*1e3
let qo = qout*1e15
let dps = dsum/dn*1e12
let rps = (dsum-esum)/dn*1e12
let puw = pwr*1e6
echo "kpd_fc_per_ps = $&kpd"
echo "kpd_fc_per_v = $&qvf"
echo "held_mv_per_ps = $&hslope"
echo "zero_ps = $&zero"
echo "linear_range_pct = $&lrp"
echo "pulse_ps = $&pul"
echo "gm_ua_per_v = $&gmv"
echo "sign_errors = $&nerr"
echo "charge_outside_fc = $&qo"
echo "decision_ps = $&dps"
echo "regen_ps = $&rps"
echo "power_uw = $&puw"
.endc
.end
