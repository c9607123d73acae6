dtc bench: delay of every code at 50 MHz on the bias block

* SUPPLIES
vdd vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd} $ the DTC's own supply, for power_uw

* BIAS
xbias vdd 0 bias_en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
vbe bias_en_src 0 {vdd}
xbbe bias_en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
* diode loads of the other blocks
xmlo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmls ib_smp ib_smp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlc ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
* Rising edges at 10 ns + k x 20 ns. Edge k carries code k - 3, so the first
* three edges run at code 0 before the sweep starts.
vrefsrc refsrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4

* CODE
* Bit b toggles every 2^b periods on a falling reference edge, so the code
* counts up by one per edge, from 0 on edge 3 to 127 on edge 130.
vc0 s0 0 pulse(0 {vdd} 80n 100p 100p 19.9n 40n)
vc1 s1 0 pulse(0 {vdd} 100n 100p 100p 39.9n 80n)
vc2 s2 0 pulse(0 {vdd} 140n 100p 100p 79.9n 160n)
vc3 s3 0 pulse(0 {vdd} 220n 100p 100p 159.9n 320n)
vc4 s4 0 pulse(0 {vdd} 380n 100p 100p 319.9n 640n)
vc5 s5 0 pulse(0 {vdd} 700n 100p 100p 639.9n 1280n)
vc6 s6 0 pulse(0 {vdd} 1340n 100p 100p 1279.9n 2560n)
xbc0 s0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 s1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 s2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 s3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 s4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 s5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbc6 s6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2

* DTC AND ITS LOAD
xdtc vdd_dtc 0 ref c0 c1 c2 c3 c4 c5 c6 ib_dtc out dtc
xff out 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1 $ sampler clock pin
xinv out 0 0 vdd vdd outn sky130_fd_sc_hd__inv_2 $ comparator and helper clocks
cwout out 0 30f

* With the default trtol the 100 ps step leaves up to 8 ps of error on the out
* edge; trtol=0.2 brings it under 0.1 ps for a third of the cost of a 10 ps step.
.option method=trap trtol=0.2

.control
tran 100p 2625n
let half = v(vdd)[0] / 2
let delay = vector(128)
* out rises once per reference edge from the first, so the k-th edges pair up.
* A missing or extra out edge shows as a delay outside 0 to 9 ns below.
let n = 0
while n < 128
  let edge = n + 4
  meas tran edge_delay trig v(ref) val=$&half rise=$&edge targ v(out) val=$&half rise=$&edge
  let delay[n] = edge_delay
  let n = n + 1
end
meas tran idtc avg i(vdtc) from=60n to=2620n

* FIGURES
let lsb = (delay[127] - delay[0]) / 127
let line = delay[0] + vector(128) * lsb
let range_ns = (delay[127] - delay[0]) * 1e9
let lsb_ps = lsb * 1e12
let inl_lsb = vecmax(abs(delay - line)) / lsb
let inl_pct = 100 * inl_lsb / 127
let t0_ns = delay[0] * 1e9
let power_uw = -idtc * v(vdd)[0] * 1e6
let latest = vecmax(delay)
let earliest = vecmin(delay)
if (latest < 9e-9) & (earliest > 0)
  print range_ns lsb_ps inl_lsb inl_pct t0_ns power_uw
else
  echo "dtc: an out edge is missing or comes after ref falls"
end

* CODE AND DELAY TABLE
* The table takes over the transient's scale, so it is written last.
let delay_ns = delay * 1e9
let code = vector(128)
setscale code
wrdata dtc_delay.txt delay_ns
.endc

.end
