loop logic in d_cosim beside a busy analog node, for the replay check
* The input bridges wait 25 ps, so that logic events fall inside ngspice's steps, and the logic
* answers after 1 ps. A step that is then cut back past an event makes the shim print a time
* reversal. With 1 ps bridges, as in the loop benches, no reversal was printed.
* loop_logic.vvp must be built beside the deck with GAIN_INIT=45000000, as the replay test does.

* SOURCES
vref ref 0 pulse(0 1.8 1.95n 100p 100p 9.9n 20n)
vsign sign 0 pulse(0 1.8 27n 100p 100p 39.9n 100n)
vhit hit 0 1.8
vtie tie 0 0

* LOGIC
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=25p fall_delay=25p)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=60p t_fall=60p)
.model logic d_cosim simulation="ivlng" delay=1p sim_args=["loop_logic.vvp"]
abin [ref sign tie hit tie tie] [g_ref g_sign g_div g_hit g_lo g_hi] bridge_in
alogic [g_ref g_sign g_div g_hit g_lo g_hi]
+ [g_b0 g_b1 g_b2 g_b3 g_b4 g_b5 g_m0 g_m1 g_m2 g_c0 g_c1 g_c2 g_c3 g_c4 g_c5 g_c6 g_sampler_en g_helper_en g_preset g_bias_en g_ldo_en] logic
about [g_m0 g_m1 g_m2 g_c0 g_c1 g_c2 g_c3 g_c4 g_c5 g_c6 g_sampler_en g_helper_en]
+ [d_m0 d_m1 d_m2 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_sampler_en d_helper_en] bridge_out

* LOADS
c_m0 d_m0 0 20f
c_m1 d_m1 0 20f
c_m2 d_m2 0 20f
c_c0 d_c0 0 20f
c_c1 d_c1 0 20f
c_c2 d_c2 0 20f
c_c3 d_c3 0 20f
c_c4 d_c4 0 20f
c_c5 d_c5 0 20f
c_c6 d_c6 0 20f
c_sampler_en d_sampler_en 0 20f
c_helper_en d_helper_en 0 20f

* BUSY NODE
* A 697 MHz sine into clamping diodes and a tank keeps ngspice rejecting steps, as the ring does.
vosc osc 0 sin(0.9 1.2 697e6)
rosc osc node 200
dup node 0 clamp
ddown 0 node clamp
cnode node 0 20f
ltank node tank 5n
ctank tank 0 50f
.model clamp d(is=1e-12 n=1.2 cjo=20f)

.options method=trap
.tran 14p 242n 0 14p
.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata cosim_reversal.txt v(ref) v(sign) v(hit) v(tie) v(d_m0) v(d_m1) v(d_m2) v(d_c0) v(d_c1) v(d_c2) v(d_c3) v(d_c4) v(d_c5) v(d_c6) v(d_sampler_en) v(d_helper_en)
.endc
.end
