Loop filter coefficients from small-signal transfers

.include $ROOT/spice/loop_filter.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias block and ladder, reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder

* Differential input about 0.40 V through the source resistance
vinp vinp_src 0 dc 0.4 ac 0
vinn vinn_src 0 dc 0.4 ac 0
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Code 2 from the latches through their output resistance, unit 0 driven
vd0 d0_src 0 dc {vdd} ac 0
vdb0 db0_src 0 dc 0 ac 0
rd0 d0_src d0 500
rdb0 db0_src db0 500
vhi hi_src 0 {vdd}
rhi hi_src hi 500
vlo lo_src 0 0
rlo lo_src lo 500

* DAC at code 2, its wiring estimated at 40 fF
xdac0 d0 db0 vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac1 hi lo vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac2 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac3 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
cdacp vgp 0 40f
cdacn vgn 0 40f

xlf vinp vinn vgp vgn d0 db0 hi lo lo hi lo hi v2p v2n vcm1 vcmr ib1 ib2 pd vdd 0 loop_filter

* Eight comparator inputs and their wiring, 30 fF of route and 39 fF inside each channel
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
rs1p xlf.v1n s1p 75k
ls1p s1p vgp 1e9
rs1n xlf.v1p s1n 75k
ls1n s1n vgn 1e9
rs2p v2n s2p 150k
ls2p s2p xlf.g2p 1e9
rs2n v2p s2n 150k
ls2n s2n xlf.g2n 1e9

* Targets at tt: first_per_t 1, kd 0.80, ks 1.29, k0 0.44, g 0.02
.control
set num_threads=1
save xlf.v1p xlf.v1n v2p v2n vinp vinn vdd
op
let supply = v(vdd)
set supply = $&supply

* Drive u differentially (x1 is 0.277 V, y 0.2 V, u 0.6 V differential)
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac dec 10 100k 100meg
alter vinp acmag=0
alter vinn acmag=0

* Drive code line 0 up and its complement down
alter vd0 acmag=1
alter vdb0 acmag=1
alter vdb0 acphase=180
ac dec 10 100k 100meg

* Form transfers to x1 and y per unit of u
let u = (ac1.v(vinp) - ac1.v(vinn))/0.6
let h1 = ((ac1.v(xlf.v1p) - ac1.v(xlf.v1n))/0.277)/u
let h2 = ((ac1.v(v2p) - ac1.v(v2n))/0.2)/u
let ratio = h2/h1
let inverse = 1/h1

* Remove the resonator return from the code-line transfer
let x1d = (ac2.v(xlf.v1p) - ac2.v(xlf.v1n))/0.277
let yd = (ac2.v(v2p) - ac2.v(v2n))/0.2 - ratio*x1d

let ratio_re = real(ratio)
let ratio_im = imag(ratio)
let inverse_im = imag(inverse)
let yd_re = real(yd)
let yd_im = imag(yd)
meas ac rre find ratio_re at=10meg
meas ac rim find ratio_im at=1meg
meas ac rimhi find ratio_im at=10meg
meas ac iilo find inverse_im at=1meg
meas ac iihi find inverse_im at=10meg
meas ac ydre find yd_re at=10meg
meas ac ydim find yd_im at=10meg

* Solve y = (kd/s + ks) x1 and s x1 = a u - g y, s in units of 1/T
let wlo = 2*pi*1e6*5e-9
let whi = 2*pi*1e7*5e-9
let kd = -rimhi*whi
let lag2_t = -ydim/(ydre*whi)
let ks = rre + kd*lag2_t
let k0 = -2*$supply*ydre
let det = rimhi*iilo - rim*iihi
let first_per_t = (rimhi*wlo - rim*whi)/det
let g = (iihi*wlo - iilo*whi)/det
print first_per_t kd ks k0 g lag2_t
.endc
.end
