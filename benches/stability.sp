Loop gain of the integrators, CMFB loops and bias loop

* Supplies and stand-ins for the bias block, 20 uA sunk from each ibias
vdd vdd 0 {vdd}
vpd pd 0 0
ib1 ib1 0 20u
ib2 ib2 0 20u
vcm1 vcm1 0 0.4
vcmr vcmr 0 0.3
vin vin 0 0.4
rinp vin vinp 100
rinn vin vinn 100

* Code 2 from the latches through their output resistance
vhi hi_src 0 {vdd}
rhi hi_src hi 500
vlo lo_src 0 0
rlo lo_src lo 500

* First integrator, network as in the loop filter, probes at the outputs
xota1 vgp vgn o1p o1n vcm1 ib1 pd vdd 0 ota
vp1p o1p v1p dc 0 ac 0
vp1n v1n o1n dc 0 ac 0
ip1p 0 v1p dc 0 ac 0
ip1n v1n 0 dc 0 ac 0
xrinp vinp vgp 0 rsil w=1u l=1069.8u m=1 b=0
xrinn vinn vgn 0 rsil w=1u l=1069.8u m=1 b=0
xc1p vgp v1n cap_cmim w=26.58u l=26.58u m=1
xc1n vgn v1p cap_cmim w=26.58u l=26.58u m=1
xresp vgp v2n 0 rppd w=1u l=486u m=1 b=0
xresn vgn v2p 0 rppd w=1u l=486u m=1 b=0

* DAC at code 2 (no current), its drains and wiring estimated at 60 fF
idacp 0 vgp 0
idacn 0 vgn 0
cdacp vgp 0 60f
cdacn vgn 0 60f

* V1 wiring estimated at 20 fF
cw1p v1p 0 20f
cw1n v1n 0 20f

* Second integrator, network as in the loop filter, probes at the outputs
xota2 g2p g2n o2p o2n vcmr ib2 pd vdd 0 ota
vp2p o2p v2p dc 0 ac 0
vp2n v2n o2n dc 0 ac 0
ip2p 0 v2p dc 0 ac 0
ip2n v2n 0 dc 0 ac 0
xr2p v1p g2p 0 rsil w=1u l=2184.6u m=1 b=0
xr2n v1n g2n 0 rsil w=1u l=2184.6u m=1 b=0
xc2p g2p v2n cap_cmim w=22.03u l=22.03u m=1
xc2n g2n v2p cap_cmim w=22.03u l=22.03u m=1
xcffp g2p v1p cap_cmim w=19.04u l=19.04u m=1
xcffn g2n v1n cap_cmim w=19.04u l=19.04u m=1
xce0p g2n hi cap_cmim w=2.47u l=2.47u m=1
xce0n g2p lo cap_cmim w=2.47u l=2.47u m=1
xce1p g2n hi cap_cmim w=2.47u l=2.47u m=1
xce1n g2p lo cap_cmim w=2.47u l=2.47u m=1
xce2p g2n lo cap_cmim w=2.47u l=2.47u m=1
xce2n g2p hi cap_cmim w=2.47u l=2.47u m=1
xce3p g2n lo cap_cmim w=2.47u l=2.47u m=1
xce3n g2p hi cap_cmim w=2.47u l=2.47u m=1

* Eight comparators on V2 in reset, taps of the ladder at tt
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

* V2 wiring to both channels estimated at 30 fF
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

* Kill each CMFB drive at AC for its open-loop output impedance
cc1 xota1.cmc 0 1e-18
cd1 xota1.cmd 0 1e-18
cc2 xota2.cmc 0 1e-18
cd2 xota2.cmd 0 1e-18
icm1p 0 v1p dc 0 ac 0
icm1n 0 v1n dc 0 ac 0
icm2p 0 v2p dc 0 ac 0
icm2n 0 v2n dc 0 ac 0

* Bias block with its loads, AC drive on its reference
vbdd bvdd 0 {vdd}
vbref bvref 0 dc 0.3 ac 0
vbpd bpd 0 0

xbbias bvref bpd bib1 bib2 bilad bpbias bnbias bvcm1 bvdd 0 bias

* Loads: amplifier bias diodes, ladder, DAC unit gates, CMFB gate
xbo1 bib1 bib1 bvdd bvdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xbo2 bib2 bib2 bvdd bvdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xblad bilad btap0 btap1 btap2 btap3 bvcmr 0 ladder
xbu0 bvdd 0 bvg bvg bpbias bnbias bpd bvdd 0 dac_unit
xbu1 bvdd 0 bvg bvg bpbias bnbias bpd bvdd 0 dac_unit
xbu2 bvdd 0 bvg bvg bpbias bnbias bpd bvdd 0 dac_unit
xbu3 bvdd 0 bvg bvg bpbias bnbias bpd bvdd 0 dac_unit
vbg bvg 0 0.4
xbcm 0 bvcm1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1
save xbbias.x v1p v1n v2p v2n o1p o1n o2p o2n vgp vgn g2p g2n vp1p#branch vp1n#branch vp2p#branch vp2n#branch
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

alter vbref acmag=1
ac dec 40 1k 1g
* Bias V-to-I loop from its unity-feedback follower response
let bh = v(xbbias.x)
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
