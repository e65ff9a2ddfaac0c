Clock generator skew, enable delay and header drop

vdd vdd 0 {vdd}

* Clock at 200 MHz through 50 ohm, PD low through 1 kohm
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 1k

xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen

* Comparators of both channels on vsw, input alternating every clock
vinp inp_src 0 pulse(0.29 0.31 3.5n 50p 50p 4.95n 10n)
vinn inn_src 0 pulse(0.31 0.29 3.5n 50p 50p 4.95n 10n)
rinp inp_src inp 1k
rinn inn_src inn 1k
vtap tap_src 0 0.3
rtap tap_src tap 2k
xca0 inp inn tap tap cka a0p a0n vsw 0 strongarm
xca1 inp inn tap tap cka a1p a1n vsw 0 strongarm
xca2 inp inn tap tap cka a2p a2n vsw 0 strongarm
xca3 inp inn tap tap cka a3p a3n vsw 0 strongarm
xcb0 inp inn tap tap ckb b0p b0n vsw 0 strongarm
xcb1 inp inn tap tap ckb b1p b1n vsw 0 strongarm
xcb2 inp inn tap tap ckb b2p b2n vsw 0 strongarm
xcb3 inp inn tap tap ckb b3p b3n vsw 0 strongarm

* Output latches, each loaded by its retiming latch, logic pin and wiring
xl0 a0p a0n b0p b0n d0 db0 vsw 0 sr_latch
xl1 a1p a1n b1p b1n d1 db1 vsw 0 sr_latch
xl2 a2p a2n b2p b2n d2 db2 vsw 0 sr_latch
xl3 a3p a3n b3p b3n d3 db3 vsw 0 sr_latch
cd0 d0 0 25f
cd1 d1 0 25f
cd2 d2 0 25f
cd3 d3 0 25f
cdb0 db0 0 20f
cdb1 db1 0 20f
cdb2 db2 0 20f
cdb3 db3 0 20f

* Retiming clock and latches, each unit line loaded by its DAC switches, C_eld and wiring
xdacclock clk_logic pd ckr ckrb vsw 0 dac_clock
xr0 d0 db0 ckr ckrb q0 qb0 vsw 0 dac_latch
xr1 d1 db1 ckr ckrb q1 qb1 vsw 0 dac_latch
xr2 d2 db2 ckr ckrb q2 qb2 vsw 0 dac_latch
xr3 d3 db3 ckr ckrb q3 qb3 vsw 0 dac_latch
cq0 q0 0 45f
cq1 q1 0 45f
cq2 q2 0 45f
cq3 q3 0 45f
cqb0 qb0 0 45f
cqb1 qb1 0 45f
cqb2 qb2 0 45f
cqb3 qb3 0 45f
cckr ckr 0 30f
cckrb ckrb 0 30f

* Wiring on the clock lines, select latch enables and logic clock
ccka cka 0 30f
cckb ckb 0 30f
clea lea 0 40f
cleb leb 0 40f
clog clk_logic 0 30f

* Stand-in for the select latches and switch drivers, 1.2 mA to reach the 1.5 mA budget
rload vsw 0 1k

.control
set num_threads=1
save clk cka ckb lea leb vsw vdd clk_logic vdd#branch
tran 2p 43n 0 10p
let half = 0.5*v(vdd)[0]

* Time each channel clock against its own clock edge
meas tran ta when v(cka)=half rise=3
meas tran tb when v(ckb)=half rise=3
let from_a = ta - 4n
let from_b = tb - 4n
meas tran tca when v(clk)=half rise=1 td=$&from_a
meas tran tcb when v(clk)=half rise=1 td=$&from_b
let skew_ps = 1e12*abs((ta - tca) - (tb - tcb))
let cka_delay_ps = 1e12*(ta - tca)

* Time each latch enable against the other channel clock
meas tran tla when v(lea)=half rise=3
meas tran tlb when v(leb)=half rise=3
let back_a = tla - 2.4n
let back_b = tlb - 2.4n
meas tran tkb when v(ckb)=half rise=1 td=$&back_a
meas tran tka when v(cka)=half rise=1 td=$&back_b
let le_delay_ns = 1e9*min(tla - tkb, tlb - tka)

* Time each latch enable fall against the other channel clock fall
meas tran tlaf when v(lea)=half fall=3
meas tran tlbf when v(leb)=half fall=3
let back_a = tlaf - 2.4n
let back_b = tlbf - 2.4n
meas tran tkbf when v(ckb)=half fall=1 td=$&back_a
meas tran tkaf when v(cka)=half fall=1 td=$&back_b
let le_close_ns = 1e9*max(tlaf - tkbf, tlbf - tkaf)

* Measure how long each enable stays low before its own channel samples
meas tran tao when v(cka)=half rise=1 td=$&tlaf
meas tran tbo when v(ckb)=half rise=1 td=$&tlbf
let le_own_edge_ns = 1e9*min(tao - tlaf, tbo - tlbf)

* Measure the header drop over the last four clocks
meas tran vswmin min v(vsw) from=23n to=43n
meas tran vswavg avg v(vsw) from=23n to=43n
meas tran iavg avg i(vdd) from=23n to=43n
let vsw_drop_mv = 1e3*(v(vdd)[0] - vswmin)
let vsw_avg_drop_mv = 1e3*(v(vdd)[0] - vswavg)
let idd_ma = -1e3*iavg
print skew_ps cka_delay_ps le_delay_ns le_close_ns le_own_edge_ns vsw_drop_mv vsw_avg_drop_mv idd_ma
.endc
.end
