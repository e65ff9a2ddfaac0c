OTA1 offset referred to the modulator input

.include $ROOT/spice/loop_filter.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias block and ladder, reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* Zero input at the common mode through the source resistance
vin vin 0 0.4
rinp vin vinp 100
rinn vin vinn 100

* Code lines at code 2 through the latches' output resistance
vhi hi_src 0 {vdd}
rhi hi_src hi 500
vlo lo_src 0 0
rlo lo_src lo 500

* OTA1 in the first integrator, second virtual ground and V2 held
xota1 vgp vgn v1p v1n vcm1 ib1 pd vdd 0 ota
vg2 g2cm 0 0.4
ev2 v2cm 0 vcmr 0 1
xnetwork vinp vinn vgp vgn v1p v1n g2cm g2cm v2cm v2cm hi lo hi lo lo hi lo hi 0 filter_network
xdac0 hi lo vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac1 hi lo vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac2 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac3 lo hi vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit

* Hold the DC point with a gain of 10, as the modulator's loop would
rs1p v1n vgp 75k
rs1n v1p vgn 75k

.control
set num_threads=1
op

* The modulator's loop holds the input current at the virtual-ground
* difference, which is the offset less V1 over the open-loop gain.
let offset_mv = 1000*(v(vgp) - v(vgn))
let offset_pct = 100*(v(vgp) - v(vgn))/0.6
print offset_mv offset_pct
.endc

.end
