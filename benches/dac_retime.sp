DAC retiming latch behind the NOR latch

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

* clock at 200 MHz through 50 ohm, channel and retiming clocks as at the top level
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 50
xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen
xdacclock clk_logic pd ckr ckrb vsw 0 dac_clock
cwckr ckr 0 30f
cwckrb ckrb 0 30f
cclk clk_logic 0 5f

* Input of alternating sign, 20, 5, 1 and 0.2 mV from a zero tap difference,
* through 1 kohm. Edges at 6 to 36 ns decide -20, +5, -5, +1, -1, +0.2 and
* -0.2 mV. The trip point sits a few mV from zero, so these are not the
* overdrives that the decision_time record sweeps about the trip point.
vinp inp_src 0 pwl(0n 0.31 4n 0.31 4.05n 0.29 9n 0.29 9.05n 0.3025 14n 0.3025 14.05n 0.2975 19n 0.2975 19.05n 0.3005 24n 0.3005 24.05n 0.2995 29n 0.2995 29.05n 0.3001 34n 0.3001 34.05n 0.2999 39n 0.2999 39.05n 0.31)
vinn inn_src 0 pwl(0n 0.29 4n 0.29 4.05n 0.31 9n 0.31 9.05n 0.2975 14n 0.2975 14.05n 0.3025 19n 0.3025 19.05n 0.2995 24n 0.2995 24.05n 0.3005 29n 0.3005 29.05n 0.2999 34n 0.2999 34.05n 0.3001 39n 0.3001 39.05n 0.29)
rinp inp_src inp 1k
rinn inn_src inn 1k

* comparator i of channel A and of channel B, zero threshold at the ladder centre
xcompa inp inn tap tap cka a_p a_n vsw 0 strongarm
xcompb inp inn tap tap ckb b_p b_n vsw 0 strongarm

* NOR latch with its wiring and the logic's input pin
xlatch a_p a_n b_p b_n d db vsw 0 sr_latch
cd d 0 25f
cdb db 0 20f

* retiming latch under test, driving a DAC unit, C_eld and 20 fF of wiring
xretime d db ckr ckrb q qb vsw 0 dac_latch
xunit q qb dacp dacn pbias nbias pcas ncas pd vdd 0 dac_unit
vdacp dacp 0 0.4
vdacn dacn 0 0.4
xcep q g2 cap_cmim w=3.02u l=3.02u m=1
xcen qb g2 cap_cmim w=3.02u l=3.02u m=1
vg2 g2 0 0.4
cq q 0 20f
cqb qb 0 20f

.control
set num_threads=1
save d db q qb clk ckr ckrb vsw
tran 10p 41n 0 10p
let half = 0.5*v(vsw)[0]

* Time each decision, the retiming clock and the unit lines from the clock pin.
* A unit's edge is the mean of its two lines' crossings, where the DAC's
* differential current changes sign.
let first_decision = 1e9
let last_decision = 0
let first_edge = 1e9
let last_edge = 0
let last_data = 0
let first_clock = 1e9
foreach k 1 2 3 4 5 6 7
  let t0 = 5n*$k + 0.9n
  meas tran tclk when v(clk)=$&half rise=1 td=$&t0
  meas tran tckr when v(ckr)=$&half rise=1 td=$&t0
  meas tran tdec when v(d)=$&half cross=1 td=$&t0
  meas tran tdecb when v(db)=$&half cross=1 td=$&t0
  meas tran tq when v(q)=$&half cross=1 td=$&t0
  meas tran tqb when v(qb)=$&half cross=1 td=$&t0
  let decision = (tdec - tclk)*1e12
  let data = (max(tdec, tdecb) - tclk)*1e12
  let clock = (tckr - tclk)*1e12
  let edge = ((tq + tqb)/2 - tclk)*1e12
  echo "edge $k: d $&decision ps, d and db settled $&data ps, retiming clock $&clock ps, unit lines $&edge ps"
  let first_decision = (decision lt first_decision)*decision + (decision ge first_decision)*first_decision
  let last_decision = (decision gt last_decision)*decision + (decision le last_decision)*last_decision
  let first_edge = (edge lt first_edge)*edge + (edge ge first_edge)*first_edge
  let last_edge = (edge gt last_edge)*edge + (edge le last_edge)*last_edge
  let last_data = (data gt last_data)*data + (data le last_data)*last_data
  let first_clock = (clock lt first_clock)*clock + (clock ge first_clock)*first_clock
end
let decision_spread_ps = last_decision - first_decision
let edge_spread_ps = last_edge - first_edge
let retime_margin_ps = first_clock - last_data
let unit_delay_ps = last_edge

* check each unit line 3.3 ns after its clock edge, both lines opposite
compose expect values 0 1 0 1 0 1 0
let errors = 0
let k = 0
while k < 7
  let at = 5n*(k + 1) + 1n + 3.3n
  meas tran vq find v(q) at=$&at
  meas tran vqb find v(qb) at=$&at
  meas tran vs find v(vsw) at=$&at
  let bad = ((vq gt 0.5*vs) ne expect[k]) or ((vq gt 0.5*vs) eq (vqb gt 0.5*vs))
  let errors = errors + bad
  unlet vq
  unlet vqb
  let k = k + 1
end
print decision_spread_ps edge_spread_ps retime_margin_ps unit_delay_ps errors
.endc
.end
