OTA operating point, swing, power and loaded GBW

* Supplies, one per amplifier to read its power
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vpd pd 0 0

* Stand-ins for the bias block, 20 uA sunk from each ibias, vcm1 and vcmr
ib1 ib1 0 20u
ib2 ib2 0 20u
vcm1 vcm1 0 0.4
vcmr vcmr 0 0.3

* Differential input about 0.40 V through the source resistance
vin vin 0 0.4
vd vd 0 0
bip inp_src 0 v=v(vin) + v(vd)/2
bin inn_src 0 v=v(vin) - v(vd)/2
rinp inp_src vinp 100
rinn inn_src vinn 100

* OTA1 as the first integrator, probes at its outputs
xota1 vgp vgn o1p o1n vcm1 ib1 pd vdd1 0 ota
vp1p o1p v1p dc 0 ac 0
vp1n v1n o1n dc 0 ac 0
xrinp vinp vgp 0 rsil w=1u l=1091.6u m=1 b=0
xrinn vinn vgn 0 rsil w=1u l=1091.6u m=1 b=0
xc1p vgp v1n cap_cmim w=26.58u l=26.58u m=1
xc1n vgn v1p cap_cmim w=26.58u l=26.58u m=1
cdacp vgp 0 60f
cdacn vgn 0 60f

* V2 at its common mode feeds R_res back
vv2 v2cm 0 0.3
xresp vgp v2cm 0 rppd w=1u l=486u m=1 b=0
xresn vgn v2cm 0 rppd w=1u l=486u m=1 b=0

* OTA1 load, R2 and C_ff into the second virtual ground, 20 fF wiring
vg2 g2cm 0 0.4
xr2p v1p g2cm 0 rsil w=1u l=2184.6u m=1 b=0
xr2n v1n g2cm 0 rsil w=1u l=2184.6u m=1 b=0
xcffp g2cm v1p cap_cmim w=19.04u l=19.04u m=1
xcffn g2cm v1n cap_cmim w=19.04u l=19.04u m=1
cw1p v1p 0 20f
cw1n v1n 0 20f

* OTA2 as the second integrator, fed from V1 at its common mode
vv1 v1cm 0 0.4
xota2 g2p g2n o2p o2n vcmr ib2 pd vdd2 0 ota
vp2p o2p v2p dc 0 ac 0
vp2n v2n o2n dc 0 ac 0
xr2p2 v1cm g2p 0 rsil w=1u l=2184.6u m=1 b=0
xr2n2 v1cm g2n 0 rsil w=1u l=2184.6u m=1 b=0
xcffp2 g2p v1cm cap_cmim w=19.04u l=19.04u m=1
xcffn2 g2n v1cm cap_cmim w=19.04u l=19.04u m=1
xc2p g2p v2n cap_cmim w=22.03u l=22.03u m=1
xc2n g2n v2p cap_cmim w=22.03u l=22.03u m=1

* Code lines held at code 2
vhi hi 0 {vdd}
vlo lo 0 0
xce0p g2n hi cap_cmim w=2.47u l=2.47u m=1
xce0n g2p lo cap_cmim w=2.47u l=2.47u m=1
xce1p g2n hi cap_cmim w=2.47u l=2.47u m=1
xce1n g2p lo cap_cmim w=2.47u l=2.47u m=1
xce2p g2n lo cap_cmim w=2.47u l=2.47u m=1
xce2n g2p hi cap_cmim w=2.47u l=2.47u m=1
xce3p g2n lo cap_cmim w=2.47u l=2.47u m=1
xce3n g2p hi cap_cmim w=2.47u l=2.47u m=1

* OTA2 load, R_res into the first virtual ground, eight comparators, 30 fF wiring
vg1 g1cm 0 0.4
xres2p g1cm v2p 0 rppd w=1u l=486u m=1 b=0
xres2n g1cm v2n 0 rppd w=1u l=486u m=1 b=0
vt0 tap0 0 0.225
vt1 tap1 0 0.275
vt2 tap2 0 0.325
vt3 tap3 0 0.375
xa0 v2p v2n tap0 tap3 0 ap0 an0 vdd 0 strongarm
xa1 v2p v2n tap1 tap2 0 ap1 an1 vdd 0 strongarm
xa2 v2p v2n tap2 tap1 0 ap2 an2 vdd 0 strongarm
xa3 v2p v2n tap3 tap0 0 ap3 an3 vdd 0 strongarm
xb0 v2p v2n tap0 tap3 0 bp0 bn0 vdd 0 strongarm
xb1 v2p v2n tap1 tap2 0 bp1 bn1 vdd 0 strongarm
xb2 v2p v2n tap2 tap1 0 bp2 bn2 vdd 0 strongarm
xb3 v2p v2n tap3 tap0 0 bp3 bn3 vdd 0 strongarm
cw2p v2p 0 30f
cw2n v2n 0 30f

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
alter ib1 dc=0
op
let pd_current_ua = -1e6*i(vdd1)
print pd_current_ua
.endc
.end
