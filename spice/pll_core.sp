.subckt pll_core vdd vss ref ref_logic sign
+ d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_m0 d_m1 d_m2
+ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6
+ d_smp_en d_help_en d_preset d_bias_en d_ldo_en
+ out0 out1 out2 out3 out4 out5 out6 out7
+ div_logic edge_lo edge_hi hit_logic

* LOGIC BUFFERS
xbb0 d_b0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1 d_b1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb2 d_b2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb3 d_b3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbb4 d_b4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xbb5 d_b5 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_2
xbm0 d_m0 vss vss vdd vdd m0 sky130_fd_sc_hd__buf_2
xbm1 d_m1 vss vss vdd vdd m1 sky130_fd_sc_hd__buf_2
xbm2 d_m2 vss vss vdd vdd m2 sky130_fd_sc_hd__buf_2
xbc0 d_c0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 d_c1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 d_c2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 d_c3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 d_c4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 d_c5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xbc6 d_c6 vss vss vdd vdd c6 sky130_fd_sc_hd__buf_2
xbse d_smp_en vss vss vdd vdd smp_en sky130_fd_sc_hd__buf_2
xbhe d_help_en vss vss vdd vdd help_en sky130_fd_sc_hd__buf_2
xbpr d_preset vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbbe d_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xble d_ldo_en vss vss vdd vdd ldo_en sky130_fd_sc_hd__buf_2

* REFERENCE
xbref ref vss vss vdd vdd refb sky130_fd_sc_hd__buf_4
xblog refb vss vss vdd vdd ref_logic sky130_fd_sc_hd__buf_2
cwref refb vss 15f

* SUPPLY AND BIAS
xbias vdd vss bias_en ib_ldo ib_dtc ib_smp ib_cp vref vmid bias
xldo vdd vss vref ldo_en ib_ldo vreg ldo

* OSCILLATOR
xring vreg vss vctrl b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring

* RING LOADS
* The divider takes n3 and p3 and the sampler p2 and n2, each through one
* inv_2, so the other four nodes carry the same inv_2 to keep the eight phases
* equally loaded. The window trails its ring edges by an inv_2 and one gate,
* close to an eighth of a period, so the divider runs an eighth ahead of p0
* and the delayed window is centred on the p2 edge.
xdum0p p0 vss vss vdd vdd dum0p sky130_fd_sc_hd__inv_2
xdum0n n0 vss vss vdd vdd dum0n sky130_fd_sc_hd__inv_2
xdum1p p1 vss vss vdd vdd dum1p sky130_fd_sc_hd__inv_2
xdum1n n1 vss vss vdd vdd dum1n sky130_fd_sc_hd__inv_2
xdul0p dum0p vss vss vdd vdd dul0p sky130_fd_sc_hd__inv_2
xdul0n dum0n vss vss vdd vdd dul0n sky130_fd_sc_hd__inv_2
xdul1p dum1p vss vss vdd vdd dul1p sky130_fd_sc_hd__inv_2
xdul1n dum1n vss vss vdd vdd dul1n sky130_fd_sc_hd__inv_2

* DIVIDER AND DTC
xdiv vdd vss n3 p3 m0 m1 m2 divout win divider
xdtc vdd vss refb c0 c1 c2 c3 c4 c5 c6 ib_dtc refd dtc
cwrefd refd vss 20f
cwwin win vss 10f

* DETECTOR
xsmp vdd vss p2 n2 refd win smp_en ib_smp vctrl held_p held_n hit sampler
xcmp vdd vss refd held_p held_n sign strongarm
xhelp vdd vss refd win help_en ib_cp vctrl helper
xfilt vdd vss vctrl preset vmid filter
cwvctrl vctrl vss 10f

* VCTRL EDGE FLAGS
xflags vdd vss ref vctrl vreg flag_lo flag_hi vflags

* LOGIC OUTPUTS
xbdl divout vss vss vdd vdd div_logic sky130_fd_sc_hd__buf_2
xbel flag_lo vss vss vdd vdd edge_lo sky130_fd_sc_hd__buf_2
xbeh flag_hi vss vss vdd vdd edge_hi sky130_fd_sc_hd__buf_2
xbht hit vss vss vdd vdd hit_logic sky130_fd_sc_hd__buf_2

* OUTPUTS
xob0 vdd vreg vss p0 out0 outbuf
xob1 vdd vreg vss p1 out1 outbuf
xob2 vdd vreg vss p2 out2 outbuf
xob3 vdd vreg vss p3 out3 outbuf
xob4 vdd vreg vss n0 out4 outbuf
xob5 vdd vreg vss n1 out5 outbuf
xob6 vdd vreg vss n2 out6 outbuf
xob7 vdd vreg vss n3 out7 outbuf
.ends pll_core
