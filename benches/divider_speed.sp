divider speed bench: modulus contract at 1.1 GHz on trapezoid clocks

.options method=trap

* SUPPLY AND RESET
vdd vdd 0 {vdd}
vreset s_reset 0 pwl(0 0 1n 0 1.1n {vdd})
xbreset s_reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__buf_2

* CLOCKS
* The ring does not reach 1.1 GHz at ss_cold, so the divider runs on
* trapezoids with quarter-period edges behind 1 kOhm.
.param swing=1.5 clock_period=0.9090909n
vdrive_p drive_p 0 pulse(0 {swing} 0 {clock_period/4} {clock_period/4} {clock_period/4} {clock_period})
vdrive_n drive_n 0 pulse(0 {swing} {clock_period/2} {clock_period/4} {clock_period/4} {clock_period/4} {clock_period})
rdrive_p drive_p ckp 1k
rdrive_n drive_n ckn 1k

* DIVIDER AND LOADS
xdivider vdd 0 ckp ckn m0 m1 m2 divout win divider
xdiv_logic divout 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_2
xwin_load win 0 0 vdd vdd win_load sky130_fd_sc_hd__inv_2
cwin win 0 20f

* MODULUS SEQUENCE
* The LFSR of the divider bench, every modulus from 9 to 15 once in seven
* division cycles.
xlfsr0 divout state1 vdd reset_b 0 0 vdd vdd state0 state0_b sky130_fd_sc_hd__dfbbn_1
xlfsr1 divout state2 reset_b 0 0 vdd vdd state1 sky130_fd_sc_hd__dfrtn_1
xlfsr2 divout feedback reset_b 0 0 vdd vdd state2 sky130_fd_sc_hd__dfrtn_1
xlfsr_xor state0 state1 0 0 vdd vdd feedback sky130_fd_sc_hd__xor2_1
xbm0 state0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xbm1 state1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xbm2 state2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(win) v(m0) v(m1) v(m2)
let level = @vdd[dc]
let half = level/2

* COUNT
tran 5p 127n 0 5p
let period = 1/1.1e9
let stop = 127n
let errors = 0
let windows = 0
let rise_now = -1
meas tran rise_now when v(win)=$&half rise=1 td=10n
if rise_now lt 0
  let errors = 999
end
while rise_now + 16*period lt stop
  if errors ge 999
    break
  end
  let fall_now = -1
  let rise_next = -1
  meas tran fall_now when v(win)=$&half fall=1 td=$&rise_now
  meas tran rise_next when v(win)=$&half rise=1 td=$&fall_now
  meas tran bit0_now find v(m0) at=$&rise_now
  meas tran bit1_now find v(m1) at=$&rise_now
  meas tran bit2_now find v(m2) at=$&rise_now
  if rise_next lt 0
    let errors = errors + 999
    break
  end
  let modulus = 8 + (bit0_now gt half) + 2*(bit1_now gt half) + 4*(bit2_now gt half)
  let cycles = floor((rise_next - rise_now)/period + 0.5)
  if cycles ne modulus
    let errors = errors + 1
  end
  let windows = windows + 1
  let rise_now = rise_next
end
if windows lt 7
  let errors = errors + 999
end
echo "count_errors_fast = $&errors"
echo "cycles_counted_fast = $&windows"
.endc

.end
