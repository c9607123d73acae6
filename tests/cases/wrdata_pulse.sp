wrdata fixture, a pulse and a resistive supply load
vdd vdd 0 1.8
rload vdd 0 1k
vclk a 0 pulse(0 1.8 0.1n 0.1n 0.1n 0.4n 1n)
rclk a b 1k
cclk b 0 0.1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 2.2n
wrdata wrdata_pulse.txt v(a) v(b) i(vdd)
.endc
.end
