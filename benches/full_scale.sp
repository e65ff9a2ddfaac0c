DAC full scale against R_in and the resonator, with its DC gain terms

.include $ROOT/spice/loop_filter.spice

vdd vdd 0 {vdd}
* PD released at 50 ns, so the bias starts as it does on the chip
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpd pd_source pd 1k

* Bias block and ladder, reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder

* Loop filter with its virtual grounds and V2 held, for R_in and R_res
vinp vinp_source 0 0.475
vinn vinn_source 0 0.325
rsp vinp_source vinp_pin 100
rsn vinn_source vinn_pin 100
vip vinp_pin vinp 0
vin vinn_pin vinn 0
vgp vgp 0 0.4
vgn vgn 0 0.4
v2p v2p 0 0.35
v2n v2n 0 0.25
vlo lo 0 0
xlf vinp vinn vgp vgn lo lo lo lo lo lo lo lo v2p v2n vcm1 vcmr ib1 ib2 pd vdd 0 loop_filter

* Four DAC units into 0.40 V, two at each code
vhi hi 0 {vdd}
xu0 hi 0 outp0 outn0 pbias nbias pcas ncas pd vdd 0 dac_unit
xu1 hi 0 outp1 outn1 pbias nbias pcas ncas pd vdd 0 dac_unit
xu2 0 hi outp2 outn2 pbias nbias pcas ncas pd vdd 0 dac_unit
xu3 0 hi outp3 outn3 pbias nbias pcas ncas pd vdd 0 dac_unit
vp0 outp0 0 0.4
vn0 outn0 0 0.4
vp1 outp1 0 0.4
vn1 outn1 0 0.4
vp2 outp2 0 0.4
vn2 outn2 0 0.4
vp3 outp3 0 0.4
vn3 outn3 0 0.4

* Design values: R_in 7 units, R_ref 28 + 4/7 units, fs_error_pct 0
.control
set num_threads=1
* Tighten the tolerances because the terms are read to 0.01 %.
option reltol=1e-5 abstol=1e-14 vntol=1e-8
save vp0#branch vn0#branch vp1#branch vn1#branch vp2#branch vn2#branch vp3#branch vn3#branch
save vip#branch vin#branch vgp#branch vgn#branch vinp vinn vgp vgn v2p v2n vref tap0 tap3 vcm1
save xbias.x
save @n.xbias.xm5.nsg13_lv_pmos[ids]
tran 1n 2u 0 2n

* Average every quantity over the settled window
meas tran p0 avg vp0#branch from=1.6u to=1.95u
meas tran n0 avg vn0#branch from=1.6u to=1.95u
meas tran p1 avg vp1#branch from=1.6u to=1.95u
meas tran n1 avg vn1#branch from=1.6u to=1.95u
meas tran p2 avg vp2#branch from=1.6u to=1.95u
meas tran n2 avg vn2#branch from=1.6u to=1.95u
meas tran p3 avg vp3#branch from=1.6u to=1.95u
meas tran n3 avg vn3#branch from=1.6u to=1.95u
meas tran iip avg vip#branch from=1.6u to=1.95u
meas tran iin avg vin#branch from=1.6u to=1.95u
meas tran igp avg vgp#branch from=1.6u to=1.95u
meas tran ign avg vgn#branch from=1.6u to=1.95u
meas tran vinp avg v(vinp) from=1.6u to=1.95u
meas tran vinn avg v(vinn) from=1.6u to=1.95u
meas tran vgp avg v(vgp) from=1.6u to=1.95u
meas tran vgn avg v(vgn) from=1.6u to=1.95u
meas tran v2p avg v(v2p) from=1.6u to=1.95u
meas tran v2n avg v(v2n) from=1.6u to=1.95u
meas tran vr avg v(vref) from=1.6u to=1.95u
meas tran t0 avg v(tap0) from=1.6u to=1.95u
meas tran t3 avg v(tap3) from=1.6u to=1.95u
meas tran vx avg v(xbias.x) from=1.6u to=1.95u
meas tran vcm avg v(vcm1) from=1.6u to=1.95u
meas tran ia avg @n.xbias.xm5.nsg13_lv_pmos[ids] from=1.6u to=1.95u

* Read the source and sink of each unit, signed so that both are positive
let source_ua = 1e6*(p0 + p1 + n2 + n3)/4
let sink_ua = -1e6*(n0 + n1 + p2 + p3)/4
let unit_ua = (source_ua + sink_ua)/2

* Read R_in differentially, and R_res from what the virtual grounds take besides R_in
let rin_kohm = 1e-3*((vinp - vgp) - (vinn - vgn))/(iip - iin)
let ires = (igp - iip) + (ign - iin)
let rres_kohm = 1e-3*((v2n - vgp) + (v2p - vgn))/ires

* Read the reference current in the device that feeds R_ref
let iref_ua = 1e6*abs(ia)
let rref_kohm = 1e-3*vx/(1e-6*iref_ua)
let vx_mv = 1e3*vx
let vcm1_mv = 1e3*vcm

* Form the DC gain terms, ideal product 1
let ratio_term = rref_kohm/(4*rin_kohm)
let source_term = rin_kohm/(rin_kohm + 0.1)
let source_mirror = source_ua/iref_ua
let sink_mirror = sink_ua/iref_ua
let mirror_term = iref_ua/unit_ua
let vtoi_term = vr/vx
let g = abs(t3 - t0)/(6e3*1e-6*unit_ua*rres_kohm)
let resonator_term = 1/(1 + g)
let dc_gain = ratio_term*source_term*mirror_term*vtoi_term*resonator_term

* Full scale at the pins against its design value 1/(1+g)
let fs = 4e-6*unit_ua*1e3*rin_kohm/vr
let fs_design = resonator_term
let fs_error_pct = 100*(fs/fs_design - 1)

* Gain error that the 100 ohm bench source adds
let source_error_pct = 100*(source_term - 1)
let gain_error_pct = 100*(dc_gain - 1)
print source_ua sink_ua unit_ua iref_ua rin_kohm rref_kohm rres_kohm vx_mv vcm1_mv
print ratio_term source_term source_mirror sink_mirror mirror_term vtoi_term g resonator_term dc_gain
print fs fs_design fs_error_pct source_error_pct gain_error_pct
.endc
.end
