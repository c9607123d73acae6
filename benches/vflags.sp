vflags bench: trip points, decision delay, ripple and current of the vctrl edge flags

.options method=trap

* SUPPLY, BIAS AND REGULATOR
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
xldo vdd 0 vref en ib_ldo vreg ldo
xdl_dtc ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ DTC input diode
xdl_smp ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sampler input diode
xdl_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ helper input diode
rring vreg 0 500 $ the running ring's 3 mA

* REFERENCE
vref_src ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref_src ref_src ref 50

* CONTROL VOLTAGE
* The loop filter, driven through 10 kOhm: held at the start level for
* 300 ns, then 0.1 V up over 2 us and back down over 2 us, about 1 mV a
* reference cycle.
.param start=0.40
vctl ctl 0 pwl(0 {start} 300n {start} 2.3u {start+0.1} 4.3u {start})
rctl ctl vctrl 10k
vpreset preset_src 0 0
xbp preset_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xfilter vdd 0 vctrl preset vmid filter

* FLAGS
vreg_sense vreg vreg_flags 0
xflags vdd_dut 0 ref vctrl vreg_flags flag_lo flag_hi vflags
xbuffer_lo flag_lo 0 0 vdd vdd edge_lo sky130_fd_sc_hd__buf_2
xbuffer_hi flag_hi 0 0 vdd vdd edge_hi sky130_fd_sc_hd__buf_2

.ic v(vctrl)={start} v(xfilter.zero)={start}

.control
set num_threads=1
save v(ref) v(vctrl) v(flag_lo) v(flag_hi) i(vdut) i(vreg_sense)
let half = @vdd[dc]/2

* Each run opens a new plot, so the worst values are carried as variables.
set delay_worst = 0
set ripple_worst = 0
set current_ua = 0
set pass = 0
repeat 2
  if $pass eq 0
    alterparam start = 0.40
  else
    alterparam start = 1.10
  end
  reset
  tran 50p 4.3u 0 500p

  * RIPPLE AND CURRENT
  * Over the hold, vctrl moves only by what the flags put on it.
  meas tran ripple pp v(vctrl) from=100n to=300n
  meas tran flags_current avg i(vreg_sense) from=100n to=300n
  meas tran core_current avg i(vdut) from=100n to=300n
  let ripple_uv = 1e6*ripple
  if ripple_uv gt $ripple_worst
    set ripple_worst = "$&ripple_uv"
  end

  * TRIPS
  * The flag changes one clock-to-output after a rising reference edge. The
  * vctrl level at that edge is taken on the way up and on the way down.
  * The preamplifiers trail the ramp by about 10 mV, so the trip is the mean
  * of the two and the lag is half their difference.
  let up_flag = -1
  let down_flag = -1
  if $pass eq 0
    meas tran up_flag when v(flag_lo)=$&half fall=1 td=300n
    meas tran down_flag when v(flag_lo)=$&half rise=1 td=2.3u
  else
    meas tran up_flag when v(flag_hi)=$&half rise=1 td=300n
    meas tran down_flag when v(flag_hi)=$&half fall=1 td=2.3u
  end
  let after = up_flag - 10n
  meas tran up_clock when v(ref)=$&half rise=1 td=$&after
  let after = down_flag - 10n
  meas tran down_clock when v(ref)=$&half rise=1 td=$&after
  meas tran up_trip find v(vctrl) at=$&up_clock
  meas tran down_trip find v(vctrl) at=$&down_clock
  let trip = (up_trip + down_trip)/2
  let lag_mv = 1e3*(up_trip - down_trip)/2
  let up_delay = up_flag - up_clock
  let down_delay = down_flag - down_clock
  if up_delay gt $delay_worst
    set delay_worst = "$&up_delay"
  end
  if down_delay gt $delay_worst
    set delay_worst = "$&down_delay"
  end
  if $pass eq 0
    let current_ua = 1e6*(flags_current - core_current)
    set current_ua = "$&current_ua"
    echo "low_trip_v = $&trip"
    echo "low_lag_mv = $&lag_mv"
  else
    echo "high_trip_v = $&trip"
    echo "high_lag_mv = $&lag_mv"
  end
  set pass = 1
end
let delay_ns = 1e9*$delay_worst
echo "decision_delay_ns = $&delay_ns"
echo "vctrl_ripple_uv = $ripple_worst"
echo "current_ua = $current_ua"
.endc

.end
