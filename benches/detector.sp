detector bench: sampler and StrongARM against a stepped tap phase

* TIMING
* smp runs at nref tap periods plus a step, so each reference edge lands one step later on the tap.
* The first reference edge comes one tap period after the tap starts.
.param tvco={1/696.875e6} nref=14 tref={nref*tvco} ttap=1n tlead={tvco}
.param off0=0 dstep=0 tcal=0 wcal=0 wshift=0 winamp={vdd}
.param tsmp={ttap+tlead+off0+tcal}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vsup vdd vds 0
vsac vdd vda 0
vsad vdd vdt 0
ibias ibias 0 10u
vctl iout 0 0.8

* TAP
* Trapezoids with the ring's swing and edges (at tt and 700 MHz about 110 ps rising and 160 ps
* falling, 20 to 80%), scaled with the period because the bands slow the ring's edges with it
.param trise={0.13*tvco} tfall={0.19*tvco} tpw={tvco/2-trise/2-tfall/2}
vtp tpd 0 pulse(0 1.5 {ttap-trise/2} {trise} {tfall} {tpw} {tvco})
vtn tnd 0 pulse(1.5 0 {ttap-tfall/2} {tfall} {trise} {tpw} {tvco})
rtp tpd tap_p 500
rtn tnd tap_n 500
cwtp tap_p 0 5f
cwtn tap_n 0 5f

* REFERENCE, WINDOW AND ENABLE
* The window spans a half period centred on the tap crossing, displaced by wshift
vsm smd 0 pulse(0 {vdd} {tsmp-50p} 100p 100p {tref/2-100p} {tref+dstep})
xsm smd 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
vwi wid 0 pulse(0 {winamp} {ttap+tlead-tvco/4-30p+wcal+wshift} 60p 60p {tvco/2-60p} {tref})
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
vdp dpd 0 pwl(0 1.2505 {ttap+tlead+0.5*tref} 1.2505 {ttap+tlead+0.5*tref+50p} 1.2495
+ {ttap+tlead+1.5*tref} 1.2495 {ttap+tlead+1.5*tref+50p} 1.2505 {ttap+tlead+2.5*tref} 1.2505
+ {ttap+tlead+2.5*tref+50p} 1.2495)
vdn dnd 0 1.25
rdp dpd dp 2k
rdn dnd dn 2k
cdp dp 0 50f
cdn dn 0 50f
xct vdt 0 smp dp dn dsign strongarm
xtl dsign 0 0 vdd vdd dsl sky130_fd_sc_hd__inv_1

.save v(vdd) v(smp) v(tap_p) v(tap_n) v(win) v(wid) v(held_p) v(held_n) i(vctl) v(sign) v(dsign)
+ v(xs.out_on) v(xs.go) v(xct.cke) i(vsup) i(vsac)

.control
set num_threads=1
option method=trap

* CYCLE RECORDS
* One entry a reference cycle, kept in the constant plot across runs. Groups: 1 centred window,
* 2 window low, 3 window an eighth early, 4 an eighth late, 5 centred at 450 MHz.
let tv = 1/696.875e6
let tv450 = 1/450e6
let nmax = 80
let off = vector(nmax)*0
let qc = vector(nmax)*0
let vd = vector(nmax)*0
let sg = vector(nmax)*0
let grp = vector(nmax)*0
let per = vector(nmax)*0
let n = 0
let pw = 0
let pwr = 0
let dsum = 0
let esum = 0
let dn = 0
let ncyc = 0
let gcur = 0
let pcur = 0
let ncur = 0

* CALIBRATION
* Aligns the first smp edge with the tap crossing and the window with its intended place
tran 10p 4n
let vh = v(vdd)[0]/2
let dtap = v(tap_p)-v(tap_n)
let ts = -1
meas tran ts when v(smp)=$&vh rise=1
let tlo = ts-const.tv/2
let tc = -1
meas tran tc when dtap=0 rise=1 td=$&tlo
let tw = -1
meas tran tw when v(win)=$&vh rise=1
let tw0 = -1
meas tran tw0 when v(wid)=$&vh rise=1
if ts lt 0 or tc lt 0 or tw lt 0 or tw0 lt 0
  echo "calibration failed"
  quit 1
end
let tcl = tc-ts
let wcl = tw0-tw
alterparam tcal=$&tcl
alterparam wcal=$&wcl

* SWEEPS
* 1 coarse, 2 fine across the charge and comparator zeros found by the first, 3 window low,
* 4 and 5 window displaced, 6 at 450 MHz
foreach run 1 2 3 4 5 6
  let tvr = const.tv
  let nr = 14
  let wa = v(vdd)[0]
  let ws = 0
  if $run = 1
    let o0 = -0.14*tvr
    let stp = 0.02*tvr
    let const.ncyc = 14
    let const.gcur = 1
  end
  if $run = 2
    let zq = 0
    let zs = 0
    let i = 1
    while i lt const.n
      let j = i-1
      if const.qc[j] gt 0 and const.qc[i] le 0
        let zq = const.off[j]+(const.off[i]-const.off[j])*const.qc[j]/(const.qc[j]-const.qc[i])
      end
      if const.sg[j] lt 0.9 and const.sg[i] gt 0.9
        let zs = (const.off[j]+const.off[i])/2
      end
      let i = i+1
    end
    let zlo = zq
    let zhi = zs
    if zs lt zq
      let zlo = zs
      let zhi = zq
    end
    let stp = (zhi-zlo+24e-12)/6
    let o0 = zlo-12e-12-stp
    let const.ncyc = 8
    let const.gcur = 1
  end
  if $run = 3
    let o0 = -0.12*tvr
    let stp = 0.06*tvr
    let const.ncyc = 4
    let const.gcur = 2
    let wa = 0
  end
  if $run = 4
    let o0 = -0.12*tvr
    let stp = 0.03*tvr
    let const.ncyc = 8
    let const.gcur = 3
    let ws = -tvr/8
  end
  if $run = 5
    let o0 = -0.12*tvr
    let stp = 0.03*tvr
    let const.ncyc = 8
    let const.gcur = 4
    let ws = tvr/8
  end
  if $run = 6
    let tvr = const.tv450
    let nr = 9
    let o0 = -0.125*tvr
    let stp = 0.025*tvr
    let const.ncyc = 10
    let const.gcur = 5
  end
  let const.pcur = tvr
  let const.ncur = nr
  alterparam tvco=$&tvr
  alterparam nref=$&nr
  alterparam off0=$&o0
  alterparam dstep=$&stp
  alterparam winamp=$&wa
  alterparam wshift=$&ws
  reset

  * A run ends 1 ns after the charge window of its last cycle closes, the coarse sweep 1 ns after its
  * power window
  let tstop = 1e-9+tvr+(const.ncyc-1)*(nr*tvr+stp)+o0+19e-9
  if $run = 1
    let tstop = tvr+const.ncyc*nr*tvr+1e-9
  end
  tran 10p $&tstop
  let tcur = const.pcur
  let vh = v(vdd)[0]/2
  let dtap = v(tap_p)-v(tap_n)
  let vdiff = v(held_p)-v(held_n)
  let k = 2
  while k le const.ncyc
    let ts = -1
    meas tran ts when v(smp)=$&vh rise=$&k
    let tlo = ts-tcur/2
    let tc = -1
    meas tran tc when dtap=0 rise=1 td=$&tlo
    let tg = -1
    meas tran tg when v(xs.go)=$&vh rise=1 td=$&ts
    if ts lt 0 or tc lt 0 or tg lt 0
      echo "cycle measure failed"
      quit 1
    end
    let tb = ts-1e-9
    let te = ts+18e-9
    let qv = 0
    meas tran qv integ i(vctl) from=$&tb to=$&te
    let tm = tg+50e-12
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
    let const.grp[i] = const.gcur
    let const.per[i] = tcur
    let const.n = const.n+1
    let k = k+1
  end
  if $run = 1
    let pwv = -1
    meas tran pwv trig v(xs.out_on) val=$&vh rise=2 targ v(xs.out_on) val=$&vh fall=2
    if pwv lt 0
      echo "no pulse in the second cycle"
      quit 1
    end
    let const.pw = pwv
    let t0 = tcur+const.ncur*tcur
    let t1 = tcur+const.ncyc*const.ncur*tcur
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

* CYCLE TABLE
setplot const
if dn lt 1
  echo "no comparator decision measured"
  quit 1
end
echo "cycle table: group, offset ps, offset % of period, charge fC, held difference mV, comparator"
echo "group offset_ps offset_pct charge_fc held_mv sign" > detector_cycles.txt
let i = 0
while i lt n
  let g1 = grp[i]
  let o1 = off[i]*1e12
  let p1 = off[i]/per[i]*100
  let q1 = qc[i]*1e15
  let v1 = vd[i]*1e3
  let s1 = sg[i] gt 0.9
  echo "  $&g1  $&o1  $&p1  $&q1  $&v1  $&s1"
  echo "$&g1 $&o1 $&p1 $&q1 $&v1 $&s1" >> detector_cycles.txt
  let i = i+1
end

* FIT, ZEROS, LINEAR RANGE AND SIGN OF EACH GROUP
* The fit takes the cycles within 3% of a period of offset zero, and its zero is where a cycle
* delivers no charge. The linear range is the widest span, the same on both sides of that zero,
* over which every cycle's charge stays within 10% of the fit. Cycles within 2% of the zero are
* left out of the test because the fit there is too small to compare. The comparator zero is the
* midpoint between the latest offset that gives 0 and the earliest that gives 1, so outside the
* fine sweep it is only known to the step of its sweep. A sign error is a cycle more than 2 ps
* outside both zeros whose charge or comparator has the wrong sign.
let kg = vector(6)*0
let zg = vector(6)*0
let sz = vector(6)*0
let lg = vector(6)*0
let eg = vector(6)*0
let q0g = vector(6)*0
let qpv = 0
let nerr = 0
foreach gsel 1 3 4 5
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let vx = 0
  let vxx = 0
  let vxy = 0
  let cnt = 0
  let max0 = -1
  let min1 = 1
  let i = 0
  while i lt n
    if grp[i] eq $gsel
      if abs(off[i]) le 0.031*per[i]
        let sx = sx+off[i]
        let sy = sy+qc[i]
        let sxx = sxx+off[i]*off[i]
        let sxy = sxy+off[i]*qc[i]
        let vx = vx+vd[i]
        let vxx = vxx+vd[i]*vd[i]
        let vxy = vxy+vd[i]*qc[i]
        let cnt = cnt+1
      end
      if sg[i] lt 0.9 and off[i] gt max0
        let max0 = off[i]
      end
      if sg[i] gt 0.9 and off[i] lt min1
        let min1 = off[i]
      end
    end
    let i = i+1
  end
  if cnt lt 3 or max0 lt -0.5 or min1 gt 0.5
    echo "too few cycles near zero, or no comparator change, in group $gsel"
    quit 1
  end
  let slope = (cnt*sxy-sx*sy)/(cnt*sxx-sx*sx)
  let icpt = (sy-slope*sx)/cnt
  let zr = -icpt/slope
  let zc = (max0+min1)/2
  if $gsel = 1
    let qpv = (cnt*vxy-vx*sy)/(cnt*vxx-vx*vx)
  end
  let blo = zr-2e-12
  let bhi = zc+2e-12
  if zc lt zr
    let blo = zc-2e-12
    let bhi = zr+2e-12
  end
  let lim = 1
  let nbad = 0
  let i = 0
  while i lt n
    if grp[i] eq $gsel
      let dz = off[i]-zr
      let fit = slope*dz
      if abs(dz) gt 0.02*per[i] and abs(qc[i]-icpt-slope*off[i]) gt 0.1*abs(fit) and abs(dz) lt lim
        let lim = abs(dz)
      end
      if off[i] lt blo
        if qc[i] le 0 or sg[i] gt 0.9
          let nbad = nbad+1
        end
      end
      if off[i] gt bhi
        if qc[i] ge 0 or sg[i] lt 0.9
          let nbad = nbad+1
        end
      end
    end
    let i = i+1
  end
  let lrn = 0
  let lrp = 0
  let i = 0
  while i lt n
    if grp[i] eq $gsel
      let dz = off[i]-zr
      if dz lt 0 and abs(dz) lt lim and abs(dz) gt lrn
        let lrn = abs(dz)
      end
      if dz gt 0 and dz lt lim and dz gt lrp
        let lrp = dz
      end
    end
    let i = i+1
  end
  let lr = lrn
  if lrp lt lrn
    let lr = lrp
  end
  let kg[$gsel] = -slope
  let zg[$gsel] = zr
  let sz[$gsel] = zc
  let q0g[$gsel] = icpt
  let pr = 1/696.875e6
  if $gsel = 5
    let pr = tv450
  end
  let lg[$gsel] = lr/pr*100
  let eg[$gsel] = nbad
  let nerr = nerr+nbad
end

* WINDOW LOW
let qout = 0
let i = 0
while i lt n
  if grp[i] eq 2 and abs(qc[i]) gt abs(qout)
    let qout = qc[i]
  end
  let i = i+1
end

* FIGURES
let kpd = kg[1]*1e15*1e-12
let kpde = kg[3]*1e15*1e-12
let kpdl = kg[4]*1e15*1e-12
let kpd450 = kg[5]*1e15*1e-12
let zero = zg[1]*1e12
let zpct = zg[1]*696.875e6*100
let zeroe = zg[3]*1e12
let zerol = zg[4]*1e12
let zero450 = zg[5]*1e12
let czero = sz[1]*1e12
let gap = (sz[1]-zg[1])*1e12
let czero450 = sz[5]*1e12
let q0 = q0g[1]*1e15
let lrp = lg[1]
let lre = lg[3]
let lrl = lg[4]
let lr450 = lg[5]
let ee = eg[3]+eg[4]
let e450 = eg[5]
let pul = pw*1e12
let qvf = -qpv*1e15
let gmv = -qpv/pw*1e6
let hslope = kpd/qvf*1e3
let qo = qout*1e15
let dps = dsum/dn*1e12
let rps = (dsum-esum)/dn*1e12
let puw = pwr*1e6
echo "kpd_fc_per_ps = $&kpd"
echo "kpd_fc_per_v = $&qvf"
echo "held_mv_per_ps = $&hslope"
echo "zero_ps = $&zero"
echo "zero_pct = $&zpct"
echo "sign_zero_ps = $&czero"
echo "sign_charge_gap_ps = $&gap"
echo "sign_zero_450_ps = $&czero450"
echo "charge_at_zero_offset_fc = $&q0"
echo "linear_range_pct = $&lrp"
echo "linear_range_early_pct = $&lre"
echo "linear_range_late_pct = $&lrl"
echo "linear_range_450_pct = $&lr450"
echo "kpd_early_fc_per_ps = $&kpde"
echo "kpd_late_fc_per_ps = $&kpdl"
echo "kpd_450_fc_per_ps = $&kpd450"
echo "zero_early_ps = $&zeroe"
echo "zero_late_ps = $&zerol"
echo "zero_450_ps = $&zero450"
echo "pulse_ps = $&pul"
echo "gm_ua_per_v = $&gmv"
echo "sign_errors = $&nerr"
echo "sign_errors_displaced = $&ee"
echo "sign_errors_450 = $&e450"
echo "charge_outside_fc = $&qo"
echo "decision_ps = $&dps"
echo "regen_ps = $&rps"
echo "power_uw = $&puw"
.endc
.end
