Bias start-up after PD release and after a supply ramp

* Supply held, dropped to zero and ramped up again over 1 us
vdd vdd_src 0 pwl(0 {vdd} 4u {vdd} 4.1u 0 5u 0 6u {vdd})
rdd vdd_src vdd 1
vbias_dd vdd vdd_bias 0

* PD released at 1 us with 1 ns edges
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_src pd 1k

* Reference through 1 kohm with 100 nF, charged before release
vref vref_src 0 0.3
rref vref_src vref 1k
cref vref 0 100n

xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd_bias 0 bias

* Amplifier bias pins as their diode-connected PMOS
vm1 ib1_pin ib1 0
vm2 ib2_pin ib2 0
xota1 ib1_pin ib1_pin vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xota2 ib2_pin ib2_pin vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* Ladder with its taps open
vml ilad ilad_pin 0
xlad ilad_pin tap0 tap1 tap2 tap3 vcmr 0 ladder

* Four DAC units at the 0.40 V virtual grounds, unit 0 measured
xu0 vdd 0 outp0 outn0 pbias nbias pcas ncas pd vdd 0 dac_unit
xu1 vdd 0 vg vg pbias nbias pcas ncas pd vdd 0 dac_unit
xu2 vdd 0 vg vg pbias nbias pcas ncas pd vdd 0 dac_unit
xu3 vdd 0 vg vg pbias nbias pcas ncas pd vdd 0 dac_unit
vp0 outp0 0 0.4
vn0 outn0 0 0.4
vg vg 0 0.4

* CMFB input gate and 20 fF of wiring on each bias line
xcm 0 vcm1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cw1 ib1 0 20f
cw2 ib2 0 20f
cw3 ilad 0 20f
cw4 pbias 0 20f
cw5 nbias 0 20f
cw6 vcm1 0 20f

.control
set num_threads=1
save vm1#branch vm2#branch vml#branch vp0#branch vn0#branch vbias_dd#branch vcm1 vref xbias.x
tran 5n 9u 0 5n

* Read each output 0.5 us after release and after the ramp, and at the end of each settle
let count = 0
meas tran pd_i avg vbias_dd#branch from=0.5u to=0.95u
foreach sig vm1#branch vm2#branch vml#branch vp0#branch vn0#branch v(vcm1)
  meas tran early1 find $sig at=1.501u
  meas tran final1 avg $sig from=3.8u to=3.95u
  meas tran early2 find $sig at=6.5u
  meas tran final2 avg $sig from=8.8u to=8.95u
  let err1 = 100*abs(early1/final1 - 1)
  let err2 = 100*abs(early2/final2 - 1)
  echo "$sig release $&err1 ramp $&err2 final $&final2"
  if count = 0
    let error_pct = max(err1, err2)
  else
    let error_pct = max(error_pct, max(err1, err2))
  end
  let count = count + 1
  unlet early1 final1 early2 final2
end
let pd_idd_ua = 1e6*abs(pd_i)

* Read how far R_ref sits from VREF once settled, after release and after the ramp
meas tran vx1 avg v(xbias.x) from=3.8u to=3.95u
meas tran vr1 avg v(vref) from=3.8u to=3.95u
meas tran vx2 avg v(xbias.x) from=8.8u to=8.95u
meas tran vr2 avg v(vref) from=8.8u to=8.95u
let regulation_mv = 1e3*max(abs(vx1 - vr1), abs(vx2 - vr2))
print error_pct pd_idd_ua regulation_mv
.endc
.end
