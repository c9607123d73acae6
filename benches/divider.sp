divider bench: window centring on the regulated ring at 450 and 700 MHz, modulus contract

.options method=trap

* SUPPLIES AND ENABLES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vbias_en d_bias_en 0 {vdd}
vldo_en d_ldo_en 0 {vdd}
xbbe d_bias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xble d_ldo_en 0 0 vdd vdd ldo_en sky130_fd_sc_hd__buf_2

* BIAS AND REGULATOR
xbias vdd 0 bias_en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
xldo vdd 0 vref ldo_en ib_ldo vreg ldo
xdl_dtc ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ DTC input diode
xdl_smp ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sampler input diode
xdl_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ helper input diode

* BAND BITS
* band_a until switch_at, then band_b, in the band probe. The main run alters
* these sources to its own two bands.
.param band_a=8 band_b=32 switch_at=35n
.param a0={floor(band_a/1)-2*floor(band_a/2)} b0={floor(band_b/1)-2*floor(band_b/2)}
.param a1={floor(band_a/2)-2*floor(band_a/4)} b1={floor(band_b/2)-2*floor(band_b/4)}
.param a2={floor(band_a/4)-2*floor(band_a/8)} b2={floor(band_b/4)-2*floor(band_b/8)}
.param a3={floor(band_a/8)-2*floor(band_a/16)} b3={floor(band_b/8)-2*floor(band_b/16)}
.param a4={floor(band_a/16)-2*floor(band_a/32)} b4={floor(band_b/16)-2*floor(band_b/32)}
.param a5={floor(band_a/32)-2*floor(band_a/64)} b5={floor(band_b/32)-2*floor(band_b/64)}
vb0 s_b0 0 pwl(0 {vdd*a0} {switch_at} {vdd*a0} {switch_at+100p} {vdd*b0} 1 {vdd*b0})
vb1 s_b1 0 pwl(0 {vdd*a1} {switch_at} {vdd*a1} {switch_at+100p} {vdd*b1} 1 {vdd*b1})
vb2 s_b2 0 pwl(0 {vdd*a2} {switch_at} {vdd*a2} {switch_at+100p} {vdd*b2} 1 {vdd*b2})
vb3 s_b3 0 pwl(0 {vdd*a3} {switch_at} {vdd*a3} {switch_at+100p} {vdd*b3} 1 {vdd*b3})
vb4 s_b4 0 pwl(0 {vdd*a4} {switch_at} {vdd*a4} {switch_at+100p} {vdd*b4} 1 {vdd*b4})
vb5 s_b5 0 pwl(0 {vdd*a5} {switch_at} {vdd*a5} {switch_at+100p} {vdd*b5} 1 {vdd*b5})
xbb0 s_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1 s_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb2 s_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb3 s_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbb4 s_b4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbb5 s_b5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
* The band table's own vctrl, through the filter's zero resistance
vctl ctl 0 0.8
rctl ctl vctrl 20k
cctl vctrl 0 1p

* OSCILLATOR AND RING LOADS
* Wired as in the loop top: divider on n3 and p3, sampler tap on p2 and n2,
* inv_2 dummies on the other four nodes, an output buffer on every node.
xring vreg 0 vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring
xdum0p p0 0 0 vdd vdd dum0p sky130_fd_sc_hd__inv_2
xdum0n n0 0 0 vdd vdd dum0n sky130_fd_sc_hd__inv_2
xdum1p p1 0 0 vdd vdd dum1p sky130_fd_sc_hd__inv_2
xdum1n n1 0 0 vdd vdd dum1n sky130_fd_sc_hd__inv_2
xdul0p dum0p 0 0 vdd vdd dul0p sky130_fd_sc_hd__inv_2
xdul0n dum0n 0 0 vdd vdd dul0n sky130_fd_sc_hd__inv_2
xdul1p dum1p 0 0 vdd vdd dul1p sky130_fd_sc_hd__inv_2
xdul1n dum1n 0 0 vdd vdd dul1n sky130_fd_sc_hd__inv_2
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

* DIVIDER
xdivider vdd_dut 0 n3 p3 m0 m1 m2 divout win divider
xdiv_logic divout 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_2
cwwin win 0 10f

* SAMPLER AND HELPER INPUTS
* The sampler and helper load p2, n2 and win only through these kit cells,
* placed here as in those blocks with the DTC edge absent. Their other
* devices would double the cost of the run.
xtap_p p2 0 0 vdd vdd tap_a1 sky130_fd_sc_hd__inv_2
xtap_n n2 0 0 vdd vdd tap_b1 sky130_fd_sc_hd__inv_2
xtap_a2 tap_a1 0 0 vdd vdd tap_a2 sky130_fd_sc_hd__inv_1
xtap_b2 tap_b1 0 0 vdd vdd tap_b2 sky130_fd_sc_hd__inv_1
xtap_ra tap_a1 vdd 0 0 vdd vdd tap_ra sky130_fd_sc_hd__nand2_1
xtap_rb tap_b1 vdd 0 0 vdd vdd tap_rb sky130_fd_sc_hd__nand2_1
xwin_w1 win 0 0 vdd vdd win_w1 sky130_fd_sc_hd__inv_1
xwin_w2 win_w1 vdd 0 0 vdd vdd win_w2 sky130_fd_sc_hd__nand2_1
xwin_capture 0 win 0 0 vdd vdd win_q sky130_fd_sc_hd__dfxtp_1
xwin_delay win 0 0 vdd vdd win_d sky130_fd_sc_hd__clkdlybuf4s25_1
xwin_inverse win 0 0 vdd vdd win_b sky130_fd_sc_hd__inv_1

* MODULUS SEQUENCE
* A 3-bit LFSR on the falling divider output gives every modulus from 9 to 15
* once in seven division cycles (m = 1 4 2 5 6 7 3). The bits move about
* four VCO cycles after the register in the divider has taken them.
vreset s_reset 0 pwl(0 0 1n 0 1.1n {vdd})
xbreset s_reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__buf_2
xlfsr0 divout state1 vdd reset_b 0 0 vdd vdd state0 state0_b sky130_fd_sc_hd__dfbbn_1
xlfsr1 divout state2 reset_b 0 0 vdd vdd state1 sky130_fd_sc_hd__dfrtn_1
xlfsr2 divout feedback reset_b 0 0 vdd vdd state2 sky130_fd_sc_hd__dfrtn_1
xlfsr_xor state0 state1 0 0 vdd vdd feedback sky130_fd_sc_hd__xor2_1
xbm0 state0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xbm1 state1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xbm2 state2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2

* START STATE
.ic v(p0)=0 v(n0)=1.5

.control
set num_threads=1
save v(p2) v(n2) v(p3) v(n3) v(win) v(m0) v(m1) v(m2) i(vdut)
let level = @vdd[dc]
let half = level/2

* BAND PROBE
* The ring period is close to linear in the band code, so two bands, 8 for
* 35 ns and then 32, place 450 and 700 MHz at this corner.
let band_a = 8
let band_b = 32
let probe_stop = 62n
tran 15p $&probe_stop 0 15p
let tap = v(p2) - v(n2)
let span_a = -1
let span_b = -1
meas tran span_a trig tap val=0 rise=1 td=20n targ tap val=0 rise=7 td=20n
meas tran span_b trig tap val=0 rise=1 td=45n targ tap val=0 rise=5 td=45n
if span_a le 0
  echo "band probe: no oscillation at band 8"
  quit 1
end
if span_b le 0
  echo "band probe: no oscillation at band 32"
  quit 1
end
let period_a = span_a/6
let period_b = span_b/4
let slope = (period_b - period_a)/(band_b - band_a)
let band_fast = floor(band_a + (1/700e6 - period_a)/slope + 0.5)
let band_slow = floor(band_a + (1/450e6 - period_a)/slope + 0.5)
let band_fast = band_fast*(band_fast gt 0)
let band_slow = band_slow + (63 - band_slow)*(band_slow gt 63)
let period_fast = period_a + (band_fast - band_a)*slope
let period_slow = period_a + (band_slow - band_a)*slope

* MAIN RUN
* band_fast until its eighth window, then band_slow for three windows. A
* sequence of eight windows holds every modulus once, and at most 99 cycles.
* Values that outlive a run are kept as variables, because each run opens a
* new plot.
let start_fast = 30n
let stop_fast = start_fast + 116*period_fast
let start_slow = stop_fast + 25n
let stop_slow = start_slow + 60*period_slow
set band_fast = "$&band_fast"
set band_slow = "$&band_slow"
set period_fast = "$&period_fast"
set period_slow = "$&period_slow"
set start_fast = "$&start_fast"
set stop_fast = "$&stop_fast"
set start_slow = "$&start_slow"
set stop_slow = "$&stop_slow"

* The band sources are altered in place, because a reset would parse the kit
* models again and drop the save list.
let switch_end = $stop_fast + 100p
let weight = 1
foreach source vb0 vb1 vb2 vb3 vb4 vb5
  let bit_fast = level*(floor(band_fast/weight) - 2*floor(band_fast/(2*weight)))
  let bit_slow = level*(floor(band_slow/weight) - 2*floor(band_slow/(2*weight)))
  alter $source pwl = [ 0 $&bit_fast $stop_fast $&bit_fast $&switch_end $&bit_slow 1 $&bit_slow ]
  let weight = 2*weight
end
tran 15p $stop_slow 0 15p
let tap = v(p2) - v(n2)
let clock = v(n3) - v(p3)

* WINDOWS
* Each window's centre against the p2 rising crossing nearest to it, as a
* share of the local period, positive when the window is late. Its edges
* against the n3 rising and falling crossings before them. The next window
* is sought from the fall of this one, so a stray pulse counts as an error.
* A window is taken only while the next one must fall inside the run.
let worst = 0
let early = 100
let late = -100
let errors = 0
let counted = 0
let counted_slow = 0
let pass = 0
while pass lt 2
  if pass eq 0
    let from = $start_fast
    let until = $stop_fast
    let period = $period_fast
  else
    let from = $start_slow
    let until = $stop_slow
    let period = $period_slow
  end
  let windows = 0
  let open_sum = 0
  let close_sum = 0
  let offset_sum = 0
  let cycles_sum = 0
  let time_sum = 0
  let rise_now = -1
  meas tran rise_now when v(win)=$&half rise=1 td=$&from
  if rise_now lt 0
    let errors = errors + 999
    break
  end
  while rise_now + 16*period lt until
    let fall_now = -1
    let edge_now = -1
    let edge_next = -1
    let open_edge = -1
    let close_edge = -1
    let rise_next = -1
    meas tran fall_now when v(win)=$&half fall=1 td=$&rise_now
    let centre = (rise_now + fall_now)/2
    let after = centre - period/2
    meas tran edge_now when tap=0 rise=1 td=$&after
    meas tran edge_next when tap=0 rise=2 td=$&after
    let after = rise_now - period/2
    meas tran open_edge when clock=0 rise=1 td=$&after
    let after = fall_now - period/2
    meas tran close_edge when clock=0 fall=1 td=$&after
    meas tran rise_next when v(win)=$&half rise=1 td=$&fall_now
    meas tran bit0_now find v(m0) at=$&rise_now
    meas tran bit1_now find v(m1) at=$&rise_now
    meas tran bit2_now find v(m2) at=$&rise_now
    if rise_next lt 0
      let errors = errors + 999
      break
    end
    let local = edge_next - edge_now
    let offset = 100*(centre - edge_now)/local
    if offset lt early
      let early = offset
    end
    if offset gt late
      let late = offset
    end
    let modulus = 8 + (bit0_now gt half) + 2*(bit1_now gt half) + 4*(bit2_now gt half)
    let cycles = floor((rise_next - rise_now)/local + 0.5)
    if cycles ne modulus
      let errors = errors + 1
    end
    let open_sum = open_sum + rise_now - open_edge
    let close_sum = close_sum + fall_now - close_edge
    let offset_sum = offset_sum + offset
    let cycles_sum = cycles_sum + cycles
    let time_sum = time_sum + rise_next - rise_now
    if windows eq 0
      let first_window = rise_now
    end
    let last_window = rise_next
    let windows = windows + 1
    let rise_now = rise_next
  end
  if windows lt 2
    let errors = errors + 999
    break
  end
  let freq_mhz = 1e-6*cycles_sum/time_sum
  let open_ps = 1e12*open_sum/windows
  let close_ps = 1e12*close_sum/windows
  let mean_pct = offset_sum/windows
  if pass eq 0
    let counted = windows
    meas tran supply_current avg i(vdut) from=$&first_window to=$&last_window
    let power_uw = -1e6*supply_current*level
    echo "band_700 = $band_fast"
    echo "freq_700_mhz = $&freq_mhz"
    echo "window_open_delay_700_ps = $&open_ps"
    echo "window_close_delay_700_ps = $&close_ps"
    echo "window_offset_700_pct = $&mean_pct"
    echo "power_uw = $&power_uw"
  else
    let counted_slow = windows
    echo "band_450 = $band_slow"
    echo "freq_450_mhz = $&freq_mhz"
    echo "window_open_delay_450_ps = $&open_ps"
    echo "window_close_delay_450_ps = $&close_ps"
    echo "window_offset_450_pct = $&mean_pct"
  end
  let pass = pass + 1
end
if counted lt 7
  let errors = errors + 999
end
if counted_slow lt 2
  let errors = errors + 999
end
let worst = -early
if late gt worst
  let worst = late
end
echo "count_errors = $&errors"
echo "cycles_counted = $&counted"
echo "window_offset_early_pct = $&early"
echo "window_offset_late_pct = $&late"
echo "window_offset_pct = $&worst"
.endc

.end
