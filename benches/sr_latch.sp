SR latch behind one comparator of each channel

vdd vdd 0 {vdd}
vpd pd 0 0

* reference through 1 kohm and 100 nF, bias block and ladder as at the top level
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 tap 0 ladder
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* Clock at 200 MHz through 50 ohm, channel clocks from the clock generator
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 50
xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen

* Input of +-20 mV, alternating with holds, through 1 kohm
vinp inp_src 0 pwl(0n 0.31 4n 0.31 4.05n 0.29 9n 0.29 9.05n 0.31 14n 0.31 14.05n 0.29 19n 0.29 19.05n 0.29 24n 0.29 24.05n 0.31 29n 0.31 29.05n 0.29 34n 0.29 34.05n 0.31 39n 0.31 39.05n 0.31 44n 0.31 44.05n 0.31 49n 0.31 49.05n 0.29 54n 0.29 54.05n 0.29)
vinn inn_src 0 pwl(0n 0.29 4n 0.29 4.05n 0.31 9n 0.31 9.05n 0.29 14n 0.29 14.05n 0.31 19n 0.31 19.05n 0.31 24n 0.31 24.05n 0.29 29n 0.29 29.05n 0.31 34n 0.31 34.05n 0.29 39n 0.29 39.05n 0.29 44n 0.29 44.05n 0.29 49n 0.29 49.05n 0.31 54n 0.31 54.05n 0.31)
rinp inp_src inp 1k
rinn inn_src inn 1k

* Comparator i of channel A and of channel B, zero threshold at the ladder centre
xcompa inp inn tap tap cka a_p a_n vsw 0 strongarm
xcompb inp inn tap tap ckb b_p b_n vsw 0 strongarm

* Latch under test
xlatch a_p a_n b_p b_n d db vsw 0 sr_latch

* Loads: retiming latch, logic input and 20 fF of wiring each
xdacclock clk_logic pd ckr ckrb vsw 0 dac_clock
xretime d db ckr ckrb q qb vsw 0 dac_latch
cq q 0 45f
cqb qb 0 45f
cd d 0 25f
cdb db 0 20f

.control
set num_threads=1
save a_p a_n b_p b_n d db vsw cka ckb
tran 10p 61n 0 20p
let half = 0.5*v(vsw)[0]
let setin = max(v(a_p), v(b_p))
let resetin = max(v(a_n), v(b_n))
let channel = max(v(cka), v(ckb))

* Time sets at edges 2 and 5 and resets at edges 3 and 6, one of each per channel
meas tran s2in when setin=$&half rise=1 td=10.9n
meas tran s2ck when channel=$&half rise=1 td=10.9n
meas tran s2d when v(d)=$&half rise=1 td=10.9n
meas tran s5in when setin=$&half rise=1 td=25.9n
meas tran s5ck when channel=$&half rise=1 td=25.9n
meas tran s5d when v(d)=$&half rise=1 td=25.9n
meas tran r3in when resetin=$&half rise=1 td=15.9n
meas tran r3ck when channel=$&half rise=1 td=15.9n
meas tran r3d when v(d)=$&half fall=1 td=15.9n
meas tran r6in when resetin=$&half rise=1 td=30.9n
meas tran r6ck when channel=$&half rise=1 td=30.9n
meas tran r6d when v(d)=$&half fall=1 td=30.9n
let delay_ps = 1e12*max(max(s2d - s2in, s5d - s5in), max(r3d - r3in, r6d - r6in))
let decision_ps = 1e12*max(max(s2d - s2ck, s5d - s5ck), max(r3d - r3ck, r6d - r6ck))

* Check each decision 1 ns after it, 2.3 ns after its clock edge
compose expect values 1 0 1 0 0 1 0 1 1 1 0 0
let errors = 0
let k = 0
while k < 12
  let at = 3.3n + 5n*k
  meas tran vd find v(d) at=$&at
  meas tran vdb find v(db) at=$&at
  meas tran vs find v(vsw) at=$&at
  let bad = ((vd gt 0.5*vs) ne expect[k]) or ((vd gt 0.5*vs) eq (vdb gt 0.5*vs))
  let errors = errors + bad
  unlet vd
  unlet vdb
  let k = k + 1
end
print delay_ps decision_ps errors
.endc
.end
