bias bench: reference and regulator operating point against a supply ramp

* SUPPLY AND ENABLE
vsup vdd 0 dc {vdd} pwl(0 0 2u {vdd})
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
xbias vdd 0 en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
xldo vdd 0 vref en ib_ldo vreg ldo

* CONSUMER LOADS
xdl_dtc ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdl_smp ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdl_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
cpreset vmid 0 40p $ filter C1 through the preset switch
rload vreg 0 500 $ ring stand-in, 3 mA

.control
set num_threads=1

* OPERATING POINT
op
let vref_op = v(vref)
let vreg_op = v(vreg)
let offset_mv = 1000 * (v(xbias.nodea) - v(xbias.nodeb))
echo "vref_v = $&vref_op"
echo "vreg_v = $&vreg_op"
echo "input_offset_mv = $&offset_mv"
set vref_dc = "$&vref_op"

* SUPPLY RAMP
* A second state would show as a ramp that ends away from the operating point.
tran 20n 40u 0 20n uic
let vref_ramp = -1
let t_start = -1
meas tran vref_ramp find v(vref) at=39u
let vref_lo = 0.95 * vref_ramp
meas tran t_start when v(vref)=vref_lo cross=1
let state_gap_mv = 1000 * abs(vref_ramp - $vref_dc)
let t_start_us = 1e6 * t_start
if (vref_ramp > 0) & (t_start > 0)
  echo "state_gap_mv = $&state_gap_mv"
  echo "t_start_us = $&t_start_us"
else
  echo "the supply ramp left no vref to compare"
end
.endc
.end
