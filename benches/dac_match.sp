DAC unit currents at the virtual grounds

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias block with the reference through 1 kohm and 100 nF
vref vref_src 0 0.3
rref vref_src vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xota1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xota2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xlad ilad tap0 tap1 tap2 tap3 vcmr 0 ladder
xcm 0 vcm1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* Data, high then low, through the latch output resistance
vd d_src 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
vdb db_src 0 pwl(0 0 100n 0 100.05n {vdd})
rd d_src d 500
rdb db_src db 500

* Four units into the 0.40 V virtual grounds
xu0 d db outp0 outn0 pbias nbias pcas ncas pd vdd 0 dac_unit
xu1 d db outp1 outn1 pbias nbias pcas ncas pd vdd 0 dac_unit
xu2 d db outp2 outn2 pbias nbias pcas ncas pd vdd 0 dac_unit
xu3 d db outp3 outn3 pbias nbias pcas ncas pd vdd 0 dac_unit
vp0 outp0 0 0.4
vn0 outn0 0 0.4
vp1 outp1 0 0.4
vn1 outn1 0 0.4
vp2 outp2 0 0.4
vn2 outn2 0 0.4
vp3 outp3 0 0.4
vn3 outn3 0 0.4

.control
set num_threads=1
save d vp0#branch vn0#branch vp1#branch vn1#branch vp2#branch vn2#branch vp3#branch vn3#branch xu0.src xu0.snk vdd
tran 0.1n 200n 0 1n

* Average each output with d high, then with d low
meas tran p0h avg i(vp0) from=60n to=100n
meas tran n0h avg i(vn0) from=60n to=100n
meas tran p0l avg i(vp0) from=160n to=200n
meas tran n0l avg i(vn0) from=160n to=200n
meas tran p1h avg i(vp1) from=60n to=100n
meas tran n1h avg i(vn1) from=60n to=100n
meas tran p1l avg i(vp1) from=160n to=200n
meas tran n1l avg i(vn1) from=160n to=200n
meas tran p2h avg i(vp2) from=60n to=100n
meas tran n2h avg i(vn2) from=60n to=100n
meas tran p2l avg i(vp2) from=160n to=200n
meas tran n2l avg i(vn2) from=160n to=200n
meas tran p3h avg i(vp3) from=60n to=100n
meas tran n3h avg i(vn3) from=60n to=100n
meas tran p3l avg i(vp3) from=160n to=200n
meas tran n3l avg i(vn3) from=160n to=200n

* Read the source and sink headroom with d high and low
meas tran srch avg v(xu0.src) from=60n to=100n
meas tran srcl avg v(xu0.src) from=160n to=200n
meas tran snkh avg v(xu0.snk) from=60n to=100n
meas tran snkl avg v(xu0.snk) from=160n to=200n

* Unit current is a quarter of the differential step
let unit0 = ((p0h - n0h) - (p0l - n0l))/4
let unit1 = ((p1h - n1h) - (p1l - n1l))/4
let unit2 = ((p2h - n2h) - (p2l - n2l))/4
let unit3 = ((p3h - n3h) - (p3l - n3l))/4
let unit_ua = 1e6*unit0
let source_ua = 1e6*p0h
let sink_ua = -1e6*n0h
let unit_dev_pct = 100*(4*unit0/(unit0 + unit1 + unit2 + unit3) - 1)
let source_vsd_mv = 1e3*(v(vdd)[0] - max(srch, srcl))
let sink_vds_mv = 1e3*min(snkh, snkl)

* Compare the charge moved by the d edge with an ideal step at the d crossing
meas tran tsw when v(d)=0.5*v(vdd)[0] fall=1
meas tran qedge integ i(vp0) from=99n to=120n
let glitch_fc = 1e15*(qedge - (p0h*(tsw - 99n) + p0l*(120n - tsw)))
print unit_ua source_ua sink_ua unit_dev_pct source_vsd_mv sink_vds_mv glitch_fc
.endc
.end
