divider bench: modulus contract, window and power at 696.875 MHz and 1.1 GHz

.param fvco=696.875e6
.param tvco={1/fvco}

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* RING STAND-IN
* Trapezoids with quarter-period edges, like a four-stage ring node, behind
* a source resistance. The edges scale with the rate and not with the corner.
vdrive_p drive_p 0 pulse(0 1.5 0 {tvco/4} {tvco/4} {tvco/4} {tvco})
vdrive_n drive_n 0 pulse(0 1.5 {tvco/2} {tvco/4} {tvco/4} {tvco/4} {tvco})
rsource_p drive_p ckp 1k
rsource_n drive_n ckn 1k

* MODULUS BITS
* The control section rewrites these sources from the modulus table.
vbit0 bit0 0 pwl(0 0 1 0)
vbit1 bit1 0 pwl(0 0 1 0)
vbit2 bit2 0 pwl(0 0 1 0)
xbuffer0 bit0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xbuffer1 bit1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xbuffer2 bit2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2

* DIVIDER
xdivider vdd_dut 0 ckp ckn m0 m1 m2 out win divider

* LOADS
xload_out out 0 vdd 0 0 vdd vdd sampled_out sky130_fd_sc_hd__dfrtp_1
xload_win win 0 vdd 0 0 vdd vdd sampled_win sky130_fd_sc_hd__dfrtp_1
cload_out out 0 20f
cload_win win 0 20f

.control
* Moduli 9 to 15 as m = 1 to 7, one division cycle each
compose table values 4 1 6 3 7 2 5 1 7 4 2 6 3 5 7 1 6 2
let changes = length(table) - 1
let level = @vdd[dc]
let half = level/2
let start = 0
let rate = 0
let tvco = 0
let lag = 0
let low = 0
let mid = 0
let high = 0

* The first rate takes 10 ns from an out edge to the modulus change, as the
* logic does. At 1.1 GHz a 9-cycle division lasts 8.2 ns, so the change
* comes 4 ns after the out edge there to stay inside the cycle.
compose rates values 696.875e6 1.1e9
compose lags values 10n 4n
let pass = 0
while pass lt 2
  let rate = rates[pass]
  let tvco = 1/rate
  let lag = lags[pass]
  alterparam fvco = $&rate
  reset

  * FIRST OUT EDGE
  * A short run at the table's first modulus finds the second out edge.
  let low = table[0] - 2*floor(table[0]/2)
  let mid = floor(table[0]/2) - 2*floor(table[0]/4)
  let high = floor(table[0]/4)
  let hold0 = vector(4)
  let hold1 = vector(4)
  let hold2 = vector(4)
  let hold0[2] = 1
  let hold1[2] = 1
  let hold2[2] = 1
  let hold0[1] = low*level
  let hold0[3] = low*level
  let hold1[1] = mid*level
  let hold1[3] = mid*level
  let hold2[1] = high*level
  let hold2[3] = high*level
  alter @vbit0[pwl] = hold0
  alter @vbit1[pwl] = hold1
  alter @vbit2[pwl] = hold2
  let probe = 50*tvco
  tran 2p $&probe 0 5p
  let anchor = -1
  meas tran anchor when v(out)=$&half rise=2
  let start = anchor
  if start lt 0
    let start = probe
  end

  * MODULUS SCHEDULE
  * The bits change lag after each expected out edge, to the next entry.
  let points = 2 + 2*changes
  let wave0 = vector(2*points)
  let wave1 = vector(2*points)
  let wave2 = vector(2*points)
  let wave0[1] = low*level
  let wave1[1] = mid*level
  let wave2[1] = high*level
  let edge_time = start
  let k = 0
  while k lt changes
    let now = table[k]
    let next = table[k+1]
    let at = edge_time + lag
    let i = 2 + 4*k
    let j = i + 2
    let wave0[i] = at
    let wave1[i] = at
    let wave2[i] = at
    let wave0[j] = at + 100p
    let wave1[j] = at + 100p
    let wave2[j] = at + 100p
    let i = i + 1
    let j = j + 1
    let wave0[i] = (now - 2*floor(now/2))*level
    let wave1[i] = (floor(now/2) - 2*floor(now/4))*level
    let wave2[i] = floor(now/4)*level
    let wave0[j] = (next - 2*floor(next/2))*level
    let wave1[j] = (floor(next/2) - 2*floor(next/4))*level
    let wave2[j] = floor(next/4)*level
    let edge_time = edge_time + (8 + now)*tvco
    let k = k + 1
  end
  alter @vbit0[pwl] = wave0
  alter @vbit1[pwl] = wave1
  alter @vbit2[pwl] = wave2
  let stop = edge_time + 5n
  tran 2p $&stop 0 5p

  * COUNT
  * Each window's VCO-cycle count against 8 + m, m read at the pins when
  * the window opens. The next window is sought from the fall of this one,
  * so a stray pulse counts as an error, and a missing one stops the count.
  let errors = 0
  let counted = 0
  let width = 0
  let skew = 0
  let open_delay = 0
  let close_delay = 0
  let found = 1
  let rise_now = -1
  let after = start - 4*tvco
  meas tran rise_now when v(win)=$&half rise=1 td=$&after
  if rise_now lt 0
    let found = 0
  end
  let k = 0
  while k lt changes
    if found eq 0
      break
    end
    let fall_now = -1
    let clock_p = -1
    let clock_n = -1
    let bit0_now = -1
    let bit1_now = -1
    let bit2_now = -1
    meas tran fall_now when v(win)=$&half fall=1 td=$&rise_now
    let before = rise_now - 0.8*tvco
    meas tran clock_p when v(ckp)=0.75 rise=1 td=$&before
    meas tran clock_n when v(ckn)=0.75 rise=1 td=$&clock_p
    meas tran bit0_now find v(m0) at=$&rise_now
    meas tran bit1_now find v(m1) at=$&rise_now
    meas tran bit2_now find v(m2) at=$&rise_now
    let rise_next = -1
    let after = fall_now
    meas tran rise_next when v(win)=$&half rise=1 td=$&after
    if rise_next lt 0
      let found = 0
      break
    end
    let modulus = 8 + (bit0_now gt half) + 2*(bit1_now gt half) + 4*(bit2_now gt half)
    let cycles = floor((rise_next - rise_now)/tvco + 0.5)
    if cycles ne modulus
      let errors = errors + 1
    end
    let width = width + fall_now - rise_now
    let skew = skew + (rise_now + fall_now)/2 - (clock_p + tvco/4)
    let open_delay = open_delay + rise_now - clock_p
    let close_delay = close_delay + fall_now - clock_n
    let counted = counted + 1
    if counted eq 1
      let first_window = rise_now
    end
    let last_window = rise_next
    let rise_now = rise_next
    let k = k + 1
  end
  if found eq 0
    let errors = 999
  end
  if counted lt 16
    let errors = 999
  end

  * FIGURES
  if pass eq 0
    echo "count_errors = $&errors"
    echo "cycles_counted = $&counted"
    if counted gt 0
      let window_ps = 1e12*width/counted
      let window_skew_ps = 1e12*skew/counted
      let open_ps = 1e12*open_delay/counted
      let close_ps = 1e12*close_delay/counted
      meas tran supply_current avg i(vdut) from=$&first_window to=$&last_window
      let power_uw = -1e6*supply_current*level
      echo "window_ps = $&window_ps"
      echo "window_skew_ps = $&window_skew_ps"
      echo "window_open_delay_ps = $&open_ps"
      echo "window_close_delay_ps = $&close_ps"
      echo "power_uw = $&power_uw"
    end
  else
    echo "count_errors_fast = $&errors"
    echo "cycles_counted_fast = $&counted"
  end
  let pass = pass + 1
end
.endc

.end
