OTA operating point, swing, power and loaded GBW

.include $ROOT/spice/loop_filter.spice

* Supplies, one per amplifier to read its power
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vpd pd 0 0

* Bias block and ladder, reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder

* Differential input about 0.40 V through the source resistance
vin vin 0 0.4
vd vd 0 0
bip inp_src 0 v=v(vin) + v(vd)/2
bin inn_src 0 v=v(vin) - v(vd)/2
rinp inp_src vinp 100
rinn inn_src vinn 100

* Code lines held at code 2 through the latches' output resistance
vhi hi_src 0 {vdd}
rhi hi_src hi 500
vlo lo_src 0 0
rlo lo_src lo 500

* OTA1 as the first integrator, probes at its outputs
* Its network drives R2 and C_ff into a second virtual ground held at 0.40 V,
* and R_res returns from V2 held at the ladder centre.
xota1 vgp vgn o1p o1n vcm1 ib1 pd vdd1 0 ota
vp1p o1p v1p dc 0 ac 0
vp1n v1n o1n dc 0 ac 0
vg2 g2cm 0 0.4
ev2 v2cm 0 vcmr 0 1
xnetwork1 vinp vinn vgp vgn v1p v1n g2cm g2cm v2cm v2cm hi lo hi lo lo hi lo hi 0 filter_network
xdac0 hi lo vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac1 hi lo vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac2 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac3 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
cdacp vgp 0 40f
cdacn vgn 0 40f
cw1p v1p 0 20f
cw1n v1n 0 20f

* OTA2 as the second integrator, fed from V1 and the first virtual ground held at 0.40 V
xota2 g2p g2n o2p o2n vcmr ib2 pd vdd2 0 ota
vp2p o2p v2p dc 0 ac 0
vp2n v2n o2n dc 0 ac 0
vv1 v1cm 0 0.4
xnetwork2 v1cm v1cm v1cm v1cm v1cm v1cm g2p g2n v2p v2n hi lo hi lo lo hi lo hi 0 filter_network

* OTA2 load, eight comparators and their wiring, 30 fF of route and 39 fF inside each channel
xa0 v2p v2n tap0 tap3 0 ap0 an0 vdd 0 strongarm
xa1 v2p v2n tap1 tap2 0 ap1 an1 vdd 0 strongarm
xa2 v2p v2n tap2 tap1 0 ap2 an2 vdd 0 strongarm
xa3 v2p v2n tap3 tap0 0 ap3 an3 vdd 0 strongarm
xb0 v2p v2n tap0 tap3 0 bp0 bn0 vdd 0 strongarm
xb1 v2p v2n tap1 tap2 0 bp1 bn1 vdd 0 strongarm
xb2 v2p v2n tap2 tap1 0 bp2 bn2 vdd 0 strongarm
xb3 v2p v2n tap3 tap0 0 bp3 bn3 vdd 0 strongarm
cw2p v2p 0 108f
cw2n v2n 0 108f

* Hold the DC point with a gain of 10 around each integrator, open above 1 Hz
rs1p v1n s1p 75k
ls1p s1p vgp 1e9
rs1n v1p s1n 75k
ls1n s1n vgn 1e9
rs2p v2n s2p 150k
ls2p s2p g2p 1e9
rs2n v2p s2n 150k
ls2n s2n g2n 1e9

.control
set num_threads=1
op

* Read tail headroom and power at the operating point
let margin1 = v(vdd1) - v(xota1.tail) - @n.xota1.xm2.nsg13_lv_pmos[vdss]
let margin2 = v(vdd2) - v(xota2.tail) - @n.xota2.xm2.nsg13_lv_pmos[vdss]
let tail_margin_mv = 1000*min(margin1, margin2)
let power_mw = -1000*v(vdd1)*i(vdd1)
let ota2_power_mw = -1000*v(vdd2)*i(vdd2)
let v1_cm_v = (v(v1p) + v(v1n))/2
let v2_cm_v = (v(v2p) + v(v2n))/2
print tail_margin_mv power_mw ota2_power_mw v1_cm_v v2_cm_v
let supply = v(vdd)
set supply = $&supply

* Read the open-loop gain of each loaded amplifier from a voltage injection at its outputs
alter vp1p acmag=0.5
alter vp1n acmag=0.5
alter vp2p acmag=0.5
alter vp2n acmag=0.5
ac dec 40 1k 10g
let gain1 = mag((v(o1p) - v(o1n))/(v(vgp) - v(vgn)))
let gain2 = mag((v(o2p) - v(o2n))/(v(g2p) - v(g2n)))
meas ac slope1 find gain1 at=50meg
meas ac slope2 find gain2 at=50meg
meas ac dc1 find gain1 at=100k
meas ac dc2 find gain2 at=100k

* Extrapolate from 50 MHz because feed-through holds the gain above 1 at a few GHz
let gbw_mhz = 50*slope2
let ota1_gbw_mhz = 50*slope1
let a0_db = 20*log10(min(dc1, dc2))
print gbw_mhz ota1_gbw_mhz a0_db

* Sweep the input until the incremental gain of OTA1 halves
dc vd -0.1 0.1 1m
let gain = deriv(v(v1p) - v(v1n))/deriv(v(vgp) - v(vgn))
meas dc centre find gain at=0
let half = abs(centre)/2
let again = abs(gain)
meas dc lower when again=half rise=1
meas dc upper when again=half fall=1
meas dc outp_high find v(v1p) at=upper
meas dc outn_low find v(v1n) at=upper
meas dc outp_low find v(v1p) at=lower
meas dc outn_high find v(v1n) at=lower
let swing_low_v = min(outp_low, outn_low)
let swing_high_v = max(outp_high, outn_high)
let swing_mv = 500*(swing_high_v - swing_low_v)
print swing_low_v swing_high_v swing_mv

* Read the supply current of one amplifier in power-down
alter vpd dc=$supply
op
let pd_current_ua = -1e6*i(vdd1)
print pd_current_ua
.endc
.end
