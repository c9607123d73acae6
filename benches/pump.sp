pump bench: helper and filter on the bias block at 50 MHz

.param tperiod=20n
.param twin=5n
.param wwin=717p
.param tedge=100p
.param trefd=3n
.param vclk={vdd}
.param tpreset=200n
.param ten=215n

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
xbias vdd vss bias_en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
* diode loads of the other blocks
xmlo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmls ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwvref vref vss 50f

* LOGIC LEVELS
vbe bias_en_src 0 {vdd}
xbbe bias_en_src vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
ven en_src 0 pulse(0 {vdd} {ten} {tedge} {tedge} 1 2)
xben en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vpre preset_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {tpreset-tedge} 1)
xbpre preset_src vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
vpoff preset_off_src 0 0
xbpoff preset_off_src vss vss vdd vdd preset_off sky130_fd_sc_hd__buf_2

* REFERENCE EDGE AND WINDOW
* Both go through the same buffer and load, so refd rises at trefd and the
* window opens at twin, each one buffer delay late. The buffer stretches the
* window from wwin to about 745 ps at tt.
vrefd refd_src 0 pulse(0 {vclk} {trefd-tedge/2} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
xbrefd refd_src vss vss vdd vdd refd sky130_fd_sc_hd__buf_2
vwin win_src 0 pulse(0 {vclk} {twin-tedge/2} {tedge} {tedge} {wwin-tedge} {tperiod})
xbwin win_src vss vss vdd vdd win sky130_fd_sc_hd__buf_2
cwrefd refd vss 20f $ sampler and comparator clock inputs, estimated
cwwin win vss 10f

* HELPER AND FILTER
xhelp vdd vss refd win en ib_cp icp helper
vicp icp vctrl 0 $ pump current into vctrl
xfilt vdd vss vctrl preset vmid filter
cwvctrl vctrl vss 30f $ ring control gates and sampler output, estimated

* FILTER IMPEDANCE
iac 0 vac dc 0 ac 1
xfac vdd vss vac preset_off vmid filter

* PRESET START
* Both filter nodes start at the low end of the control range, so the preset
* has to bring a full 0.4 V back to vmid. vmid_droop_mv shows how far the
* bias block's vmid gives way to C1 meanwhile.
.ic v(vctrl)=0.4 v(xfilt.zero)=0.4

.control
set num_threads=1
option method=trap

tran 20p 330n
meas tran preset_vctrl find v(vctrl) at=209.9n
meas tran preset_vmid find v(vmid) at=209.9n
meas tran start_vmid find v(vmid) at=9.9n
let preset_error_mv = 1000*(preset_vctrl-preset_vmid)
let vmid_droop_mv = 1000*(preset_vmid-start_vmid)
meas tran up_charge integ i(vicp) from=300n to=320n
meas tran up_current avg i(vicp) from=303.9n to=304.7n
let up_charge_fc = 1e15*up_charge
let icp_ua = 1e6*up_current
print preset_error_mv
print vmid_droop_mv
print up_charge_fc
print icp_ua

alterparam trefd=5.3585n
reset
tran 20p 330n
meas tran inside_charge integ i(vicp) from=300n to=320n
let inside_charge_fc = 1e15*inside_charge
print inside_charge_fc

alterparam trefd=7.717n
reset
tran 20p 330n
meas tran dn_charge integ i(vicp) from=300n to=320n
meas tran dn_current avg i(vicp) from=306.6n to=307.6n
let dn_charge_fc = 1e15*dn_charge
let icp_dn_ua = -1e6*dn_current
print dn_charge_fc
print icp_dn_ua

alterparam trefd=3n
alterparam ten=1
reset
tran 20p 330n
meas tran off_charge integ i(vicp) from=300n to=320n
let off_charge_fc = 1e15*off_charge
print off_charge_fc

alterparam vclk=0
alterparam ten=215n
alterparam tpreset=20u
reset
tran 10n 20u
meas tran final_vmid find v(vmid) at=19.99u
let settle_level = final_vmid - 1m
meas tran settle_time when v(vctrl)=settle_level rise=1
let preset_settle_us = 1e6*(settle_time-10n)
print preset_settle_us

ac dec 100 1k 1g
let lead = cph(v(vac)) + pi/2
meas ac lead_peak max lead
let lead_level = lead_peak - 0.05
meas ac f_below when lead=lead_level rise=1
meas ac f_above when lead=lead_level fall=1
let f_peak = sqrt(f_below*f_above)
let spread = (1 + sin(lead_peak))/(1 - sin(lead_peak))
let filter_zero_mhz = 1e-6*f_peak/sqrt(spread)
let filter_pole_mhz = 1e-6*f_peak*sqrt(spread)
print filter_zero_mhz
print filter_pole_mhz
.endc
.end
