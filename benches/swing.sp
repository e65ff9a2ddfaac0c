tourdwa integrator swing with a -3 dBFS sine

.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/pointer_cosim.spice
.include $ROOT/spice/tourdwa.spice

xdut vdd 0 inp inn vref clk pd dwa_en code0 code1 code2 tourdwa

vdd vdd 0 {vdd}

* reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n

* -3 dBFS sine at 1.5625 MHz (0.424 V peak differential), on from 100 ns
vinp inp_source 0 sin(0.40 0.212 1.5625meg 100n)
vinn inn_source 0 sin(0.40 -0.212 1.5625meg 100n)
rinp inp_source inp 100
rinn inn_source inn 100

* clock, 200 MHz through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* power-down released early, DWA on
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_source pd 1k
vdwa dwa_en 0 {vdd}

.control
set num_threads=1
save v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcmr)
tran 0.1n 1800n

* extremes of each output over two signal periods, once the loop has
* settled from power-down release
meas tran v1p_max max v(xdut.xfilter.v1p) from=520n to=1800n
meas tran v1p_min min v(xdut.xfilter.v1p) from=520n to=1800n
meas tran v1n_max max v(xdut.xfilter.v1n) from=520n to=1800n
meas tran v1n_min min v(xdut.xfilter.v1n) from=520n to=1800n
meas tran v2p_max max v(xdut.v2p) from=520n to=1800n
meas tran v2p_min min v(xdut.v2p) from=520n to=1800n
meas tran v2n_max max v(xdut.v2n) from=520n to=1800n
meas tran v2n_min min v(xdut.v2n) from=520n to=1800n
meas tran vcmr_avg avg v(xdut.vcmr) from=520n to=1800n

* deviation from the common mode on each side
let v1_low_v = min(v1p_min, v1n_min)
let v1_high_v = max(v1p_max, v1n_max)
let v1_swing_mv = 1000*max(0.40 - v1_low_v, v1_high_v - 0.40)
let v2_swing_mv = 1000*max(vcmr_avg - min(v2p_min, v2n_min), max(v2p_max, v2n_max) - vcmr_avg)
print v1_low_v v1_high_v v1_swing_mv v2_swing_mv

* V2 during the start, for comparison
meas tran v2p_start_max max v(xdut.v2p) from=120n to=520n
meas tran v2n_start_max max v(xdut.v2n) from=120n to=520n
meas tran v2p_start_min min v(xdut.v2p) from=120n to=520n
meas tran v2n_start_min min v(xdut.v2n) from=120n to=520n
let v2_start_swing_mv = 1000*max(vcmr_avg - min(v2p_start_min, v2n_start_min), max(v2p_start_max, v2n_start_max) - vcmr_avg)
print v2_start_swing_mv
.endc

.end
