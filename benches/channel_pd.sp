select latches through power-down and its release

.include $ROOT/spice/channel.spice

* supply and reference
vdd vdd 0 {vdd}
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n

* Power-down held high, released at 100 ns through 1 kohm with a 1 ns edge
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_source pd 1k

* clock running through power-down, 50 ohm and 50 ps edges
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* bias, ladder and clocks as at the top level
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder
xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen
cclk clk_logic 0 5f

* The amplifiers' bias diodes take the bias currents.
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* The pointer sits in reset, so SEL_NEXT is onehot 0 from the standard cells' 2 kohm.
vsel0 sel0_drive 0 {vdd}
rsel0 sel0_drive sel0 2k
rsel1 sel1 0 2k
rsel2 sel2 0 2k
rsel3 sel3 0 2k

* V2 at the ladder centre
ecm v2 0 vcmr 0 1
rv2p v2 v2p 1k
rv2n v2 v2n 1k
cv2p v2p 0 500f
cv2n v2n 0 500f

* both channels with their NOR latches
xa v2p v2n tap0 tap1 tap2 tap3 sel0 sel1 sel2 sel3 cka lea pd a0p a0n a1p a1n a2p a2n a3p a3n vsw 0 channel
xb v2p v2n tap0 tap1 tap2 tap3 sel0 sel1 sel2 sel3 ckb leb pd b0p b0n b1p b1n b2p b2n b3p b3n vsw 0 channel
xl0 a0p a0n b0p b0n d0 db0 vsw 0 sr_latch
xl1 a1p a1n b1p b1n d1 db1 vsw 0 sr_latch
xl2 a2p a2n b2p b2n d2 db2 vsw 0 sr_latch
xl3 a3p a3n b3p b3n d3 db3 vsw 0 sr_latch

.save vdd vsw pd lea leb i(vsel0) xa.xswitch.wake
+ xa.xswitch.g0 xa.xswitch.g1 xa.xswitch.g2 xa.xswitch.g3
+ xb.xswitch.g0 xb.xswitch.g1 xb.xswitch.g2 xb.xswitch.g3
.control
set num_threads=1
tran 20p 160n 0 0.2n

* count the rows of each channel that are on
let half = v(vdd)/2
let ona = (v(xa.xswitch.g0) gt half) + (v(xa.xswitch.g1) gt half) + (v(xa.xswitch.g2) gt half) + (v(xa.xswitch.g3) gt half)
let onb = (v(xb.xswitch.g0) gt half) + (v(xb.xswitch.g1) gt half) + (v(xb.xswitch.g2) gt half) + (v(xb.xswitch.g3) gt half)
let othera = (v(xa.xswitch.g1) gt half) + (v(xa.xswitch.g2) gt half) + (v(xa.xswitch.g3) gt half)
let otherb = (v(xb.xswitch.g1) gt half) + (v(xb.xswitch.g2) gt half) + (v(xb.xswitch.g3) gt half)

* PD source falls here
let released = 100e-9

* first enable of each channel and end of the wake-up after the release
meas tran first_lea when v(lea)=0.5 rise=1 from=100n
meas tran first_leb when v(leb)=0.5 rise=1 from=100n
meas tran wake_up when v(xa.xswitch.wake)=0.5 rise=1 from=100n

* after the release only row 0 may come on, and never two rows at once
let after = time gt released
let rows_on_max = vecmax(after*ona)
let rows_on_max_b = vecmax(after*onb)
let rows_on_max = (rows_on_max + rows_on_max_b + abs(rows_on_max - rows_on_max_b))/2
let wrong_rows = vecmax(after*(othera + otherb))

* row 0 is on in both channels 50 ns after the release, once wake has risen
let settled = time gt 150e-9
let row0_missing = vecmax(settled*((v(xa.xswitch.g0) lt half) + (v(xb.xswitch.g0) lt half)))

* current from SEL0's drive in power-down, the only select line held high, and
* the switched supply there
meas tran sel_pd avg i(vsel0) from=60n to=100n
meas tran vsw_pd avg v(vsw) from=60n to=100n
let sel_pd_ua = abs(sel_pd)*1e6
let vsw_pd_mv = vsw_pd*1e3
print rows_on_max wrong_rows row0_missing sel_pd_ua vsw_pd_mv first_lea first_leb wake_up
.endc

.end
