Loop gain of the integrators, CMFB loops and bias loop

.include $ROOT/spice/loop_filter.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias block and ladder
* The reference is stiff here so that its AC drive reaches the V-to-I loop.
vref vref 0 dc 0.3 ac 0
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder

* Inputs at the common mode through the source resistance
vin vin 0 0.4
rinp vin vinp 100
rinn vin vinn 100

* Code 2 from the latches through their output resistance
vhi hi_src 0 {vdd}
rhi hi_src hi 500
vlo lo_src 0 0
rlo lo_src lo 500

* Integrators with probes at the amplifier outputs
xota1 vgp vgn o1p o1n vcm1 ib1 pd vdd 0 ota
vp1p o1p v1p dc 0 ac 0
vp1n v1n o1n dc 0 ac 0
ip1p 0 v1p dc 0 ac 0
ip1n v1n 0 dc 0 ac 0
xota2 g2p g2n o2p o2n vcmr ib2 pd vdd 0 ota
vp2p o2p v2p dc 0 ac 0
vp2n v2n o2n dc 0 ac 0
ip2p 0 v2p dc 0 ac 0
ip2n v2n 0 dc 0 ac 0
xnetwork vinp vinn vgp vgn v1p v1n g2p g2n v2p v2n hi lo hi lo lo hi lo hi 0 filter_network

* DAC at code 2, its wiring estimated at 40 fF
xdac0 hi lo vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac1 hi lo vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac2 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac3 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
cdacp vgp 0 40f
cdacn vgn 0 40f

* V1 wiring estimated at 20 fF
cw1p v1p 0 20f
cw1n v1n 0 20f

* Eight comparators on V2 in reset
xa0 v2p v2n tap0 tap3 0 ap0 an0 vdd 0 strongarm
xa1 v2p v2n tap1 tap2 0 ap1 an1 vdd 0 strongarm
xa2 v2p v2n tap2 tap1 0 ap2 an2 vdd 0 strongarm
xa3 v2p v2n tap3 tap0 0 ap3 an3 vdd 0 strongarm
xb0 v2p v2n tap0 tap3 0 bp0 bn0 vdd 0 strongarm
xb1 v2p v2n tap1 tap2 0 bp1 bn1 vdd 0 strongarm
xb2 v2p v2n tap2 tap1 0 bp2 bn2 vdd 0 strongarm
xb3 v2p v2n tap3 tap0 0 bp3 bn3 vdd 0 strongarm

* V2 wiring to both channels, 30 fF of route and 39 fF inside each channel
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

* Kill each CMFB drive at AC for its open-loop output impedance
cc1 xota1.cmc 0 1e-18
cd1 xota1.cmd 0 1e-18
cc2 xota2.cmc 0 1e-18
cd2 xota2.cmd 0 1e-18
icm1p 0 v1p dc 0 ac 0
icm1n 0 v1n dc 0 ac 0
icm2p 0 v2p dc 0 ac 0
icm2n 0 v2n dc 0 ac 0

.control
set num_threads=1
save xbias.x v1p v1n v2p v2n o1p o1n o2p o2n vgp vgn g2p g2n vp1p#branch vp1n#branch vp2p#branch vp2n#branch
op
let v1_cm_v = (v(v1p) + v(v1n))/2
let v2_cm_v = (v(v2p) + v(v2n))/2
print v1_cm_v v2_cm_v

* Inject voltage, then current, differentially at OTA1
alter vp1p acmag=0.5
alter vp1n acmag=0.5
ac dec 20 1k 10g
alter vp1p acmag=0
alter vp1n acmag=0
alter ip1p acmag=0.5
alter ip1n acmag=0.5
ac dec 20 1k 10g
alter ip1p acmag=0
alter ip1n acmag=0

* Inject voltage, then current, differentially at OTA2
alter vp2p acmag=0.5
alter vp2n acmag=0.5
ac dec 20 1k 10g
alter vp2p acmag=0
alter vp2n acmag=0
alter ip2p acmag=0.5
alter ip2n acmag=0.5
ac dec 20 1k 10g
alter ip2p acmag=0
alter ip2n acmag=0

* Drive common-mode current into each output pair, CMFB live then dead
alter icm1p acmag=0.5
alter icm1n acmag=0.5
ac dec 20 1k 10g
alter cc1 capacitance=1
alter cd1 capacitance=1
ac dec 20 1k 10g
alter cc1 capacitance=1e-18
alter cd1 capacitance=1e-18
alter icm1p acmag=0
alter icm1n acmag=0
alter icm2p acmag=0.5
alter icm2n acmag=0.5
ac dec 20 1k 10g
alter cc2 capacitance=1
alter cd2 capacitance=1
ac dec 20 1k 10g

* Combine both injections (Middlebrook) for each differential loop
let vv = ac1.v(v1p) - ac1.v(v1n)
let ii = ac2.i(vp1p) + ac2.i(vp1n)
let tv = -(vv + 1)/vv
let ti = -ii/(ii + 1)
let t1 = (tv*ti - 1)/(tv + ti + 2)
let a1 = (ac1.v(o1p) - ac1.v(o1n))/(ac1.v(vgp) - ac1.v(vgn))
let vv = ac3.v(v2p) - ac3.v(v2n)
let ii = ac4.i(vp2p) + ac4.i(vp2n)
let tv = -(vv + 1)/vv
let ti = -ii/(ii + 1)
let t2 = (tv*ti - 1)/(tv + ti + 2)
let a2 = (ac3.v(o2p) - ac3.v(o2n))/(ac3.v(g2p) - ac3.v(g2n))

* Apply Blackman's formula to each CMFB loop
let tc1 = (ac6.v(v1p) + ac6.v(v1n))/(ac5.v(v1p) + ac5.v(v1n)) - 1
let tc2 = (ac8.v(v2p) + ac8.v(v2n))/(ac7.v(v2p) + ac7.v(v2n)) - 1

* Read crossover and phase margin of each loop
let m1 = mag(t1)
let p1 = 180 + 180*cph(t1)/pi
let m2 = mag(t2)
let p2 = 180 + 180*cph(t2)/pi
let mc1 = mag(tc1)
let pc1 = 180 + 180*cph(tc1)/pi
let mc2 = mag(tc2)
let pc2 = 180 + 180*cph(tc2)/pi
let ma1 = mag(a1)
let ma2 = mag(a2)
meas ac ugf1 when m1=1 fall=1
meas ac phase1 find p1 at=ugf1
meas ac ugf2 when m2=1 fall=1
meas ac phase2 find p2 at=ugf2
meas ac ugfc1 when mc1=1 fall=1
meas ac phasec1 find pc1 at=ugfc1
meas ac ugfc2 when mc2=1 fall=1
meas ac phasec2 find pc2 at=ugfc2
meas ac gain1 find ma1 at=100k
meas ac gain2 find ma2 at=100k

* Fold each margin into -180 to 180 degrees
let ota1_pm_deg = phase1 - 360*floor((phase1 + 180)/360)
let ota2_pm_deg = phase2 - 360*floor((phase2 + 180)/360)
let cmfb1_pm_deg = phasec1 - 360*floor((phasec1 + 180)/360)
let cmfb2_pm_deg = phasec2 - 360*floor((phasec2 + 180)/360)
let ota1_ugf_mhz = ugf1/1e6
let ota2_ugf_mhz = ugf2/1e6
let cmfb1_ugf_mhz = ugfc1/1e6
let cmfb2_ugf_mhz = ugfc2/1e6
let ota1_a0_db = 20*log10(gain1)
let ota2_a0_db = 20*log10(gain2)
print ota1_pm_deg ota2_pm_deg cmfb1_pm_deg cmfb2_pm_deg
print ota1_ugf_mhz ota2_ugf_mhz cmfb1_ugf_mhz cmfb2_ugf_mhz ota1_a0_db ota2_a0_db

alter cc2 capacitance=1e-18
alter cd2 capacitance=1e-18
alter icm2p acmag=0
alter icm2n acmag=0
alter vref acmag=1
ac dec 40 1k 1g
* Bias V-to-I loop from its unity-feedback follower response
let bh = v(xbias.x)
let bt = bh/(1 - bh)
let btmag = mag(bt)
let btph = 180/pi*cph(bt)
meas ac bfu when btmag=1 fall=1
meas ac bph find btph at=bfu
let bias_pm_deg = 180 + bph
let bias_ugf_mhz = bfu/1e6
let bias_dc_gain_db = 20*log10(btmag[0])
print bias_pm_deg bias_ugf_mhz bias_dc_gain_db
.endc
.end
