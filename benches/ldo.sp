regulator and bias bench

* SUPPLY AND ENABLE
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
xbias vdd 0 en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
xldo vdd 0 vref en ib_ldo vreg ldo

* CONSUMER LOADS
vib_dtc vdd dtc_src 0
xdl_dtc ib_dtc ib_dtc dtc_src vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
vib_smp vdd smp_src 0
xdl_smp ib_smp ib_smp smp_src vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
vib_cp vdd cp_src 0
xdl_cp ib_cp ib_cp cp_src vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
cpreset vmid 0 40p $ filter C1 through the preset switch

* RING STAND-IN AND STEPPED LOAD
vil vreg load 0
rload load 0 500
vstep stepin 0 dc 0 pulse(0 {vdd} 60u 100p 100p 20u 100u)
xsb stepin 0 0 vdd vdd stepg sky130_fd_sc_hd__buf_2
xsw stepd stepg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
rstep vreg stepd 1.5k

* FAST LOAD STEP
vfast fastin 0 dc 0 pulse(0 {vdd} 30u 1n 1n 3u 100u)
rfast fastin fastg 1k
xfast fastd fastg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
rfastl vreg fastd 1.5k $ 1 mA on top of the 3 mA load

.control
set num_threads=1

* OPERATING POINT AT 3 MA
op
let vreg_v = v(vreg)
let vref_v = v(vref)
let vmid_v = v(vmid)
let ib_ua = 1e6 * i(vib_smp)
let iq_ua = 1e6 * (-i(vsup) - i(vil) - i(vib_dtc) - i(vib_smp) - i(vib_cp))
echo "vreg_v = $&vreg_v"
set vreg_op = "$&vreg_v"
echo "vref_v = $&vref_v"
set vref_op = "$&vref_v"
echo "vmid_v = $&vmid_v"
echo "ib_ua = $&ib_ua"
echo "iq_ua = $&iq_ua"

* SUPPLY REJECTION AT 3 MA
ac dec 20 1k 100meg
let rej = -db(v(vreg))
meas ac psrr_1mhz_db find rej at=1meg
meas ac psrr_10mhz_db find rej at=10meg
meas ac psrr_min_db min rej from=1k to=100meg

* SUPPLY REJECTION AT 2 AND 4 MA
alter rload = 750
ac dec 20 1k 100meg
let rej2 = -db(v(vreg))
meas ac psrr_10mhz_2ma_db find rej2 at=10meg
alter rload = 375
ac dec 20 1k 100meg
let rej4 = -db(v(vreg))
meas ac psrr_10mhz_4ma_db find rej4 at=10meg

* DROPOUT AT 4 MA
* The sweep runs downward so that it starts from the powered-up state of the bandgap.
dc vsup 1.95 1.3 -0.005
meas dc vreg_hi find v(vreg) at=1.89
meas dc vreg_171 find v(vreg) at=1.71
let vreg_low = vreg_hi - 0.015
meas dc vin_drop when v(vreg)=vreg_low cross=1
let dropout_mv = 1000 * (vin_drop - vreg_low)
let dropout_ok = (vreg_171 gt vreg_low) & (abs(vreg_hi / $vreg_op - 1) lt 0.02)
echo "dropout_mv = $&dropout_mv"
echo "dropout_ok = $&dropout_ok"
alter rload = 500

* START-UP AND LOAD STEPS
* The 2 ns step limit resolves the 1 mV settling of the fast step.
tran 10n 100u 0 2n uic
meas tran vref_end find v(vref) at=55u
let vref_lo = 0.95 * vref_end
meas tran t_start when v(vref)=vref_lo cross=1
let vref_err = abs(vref_end / $vref_op - 1)
let start_ok = (t_start lt 50e-6) & (vref_err lt 0.05)
let t_start_us = 1e6 * t_start
echo "start_ok = $&start_ok"
echo "t_start_us = $&t_start_us"
meas tran vreg_3ma avg v(vreg) from=50u to=60u
meas tran vreg_4ma avg v(vreg) from=75u to=80u
meas tran vreg_dip min v(vreg) from=60u to=70u
meas tran vreg_peak max v(vreg) from=80u to=90u
let load_reg_mv = 1000 * (vreg_3ma - vreg_4ma)
let droop_mv = 1000 * (vreg_3ma - vreg_dip)
let overshoot_mv = 1000 * (vreg_peak - vreg_3ma)
echo "load_reg_mv = $&load_reg_mv"
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"

* SETTLING OF THE FAST STEP
* Settling is the last time vreg leaves a 1 mV band around its value just before the next edge.
meas tran vfast_on avg v(vreg) from=32.5u to=32.95u
meas tran vfast_off avg v(vreg) from=35.5u to=35.95u
let err_on = abs(v(vreg) - vfast_on) * (time gt 30e-6) * (time lt 32.95e-6)
let err_off = abs(v(vreg) - vfast_off) * (time gt 33e-6) * (time lt 35.95e-6)
let t_on = 0
let t_off = 0
meas tran t_on when err_on=1m cross=last
meas tran t_off when err_off=1m cross=last
let settle_on_ns = 1e9 * (t_on - 30e-6)
let settle_off_ns = 1e9 * (t_off - 33e-6)
let step_ok = (t_on gt 30e-6) & (t_off gt 33e-6)
let step_settle_ns = settle_on_ns
if settle_off_ns gt settle_on_ns
  let step_settle_ns = settle_off_ns
end
echo "settle_on_ns = $&settle_on_ns"
echo "settle_off_ns = $&settle_off_ns"
echo "step_ok = $&step_ok"
echo "step_settle_ns = $&step_settle_ns"
.endc
.end
