DAC charge per clock against code, unit transitions and set-edge delay

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias block and ladder, reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Clock generator for the latches' switched supply, with its wiring loads
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 50
xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen
ccka cka 0 30f
cckb ckb 0 30f
clea lea 0 40f
cleb leb 0 40f
clog clk_logic 0 30f

* Clock k starts at 1.2 ns + 5 ns * k, channel A on even k and B on odd k.
* Each decision line moves 1 ns before its clock, while every comparator rests.
.param period=5n first=1.2n decision=0.45n plateau=0.45
.func mod4(x) {x - 4*floor(x/4)}
.func clock(t) {floor((t - first + 1n)/period)}

* Codes and pointers, one segment after another:
*   k 0-7      code 2, settling
*   k 8-79     thermometer 0 1 2 3 4 3 2 1 0, 8 clocks each
*   k 80-223   code 1, 1, 2, 2, 2, 3 and 3 with the pointer stepping 0, 1, 0,
*              1, 2, 0 and 1 units a clock (0, 2, 0, 2, 4, 0 and 2 transitions),
*              16 clocks for each steady code and 24 for each moving one
*   k 224-283  unit 0 toggling, set by channel A, 12 clocks for each set delay
.func code(k) {k < 8 ? 2 : k < 80 ? 4 - abs(floor((k - 8)/8) - 4) : k < 120 ? 1 : k < 184 ? 2 :
+ k < 224 ? 3 : (k - 2*floor(k/2) < 0.5 ? 2 : 1)}
.func point(k) {k < 96 ? 0 : k < 120 ? k - 96 : k < 136 ? 0 : k < 160 ? k - 136 :
+ k < 184 ? 2*(k - 160) : k < 200 ? 0 : k < 224 ? k - 200 : 3}
.func sweep(k) {k < 224 ? 0 : floor((k - 224)/12)}
.func unit(i, t) {mod4(i - point(clock(t))) < code(clock(t)) ? 1 : 0}

* Comparator output shapes, unit height. Both outputs of a StrongARM rise
* together to a plateau, then the winner goes to the rail and the loser
* back to ground, and both fall when its clock falls.
vplateau_a plateau_a 0 pulse(0 1 {first + 0.15n} 0.15n 75p {decision - 0.3n} 10n)
vwinner_a winner_a 0 pulse(0 1 {first + decision} 75p 50p {2.5n - decision - 75p} 10n)
vplateau_b plateau_b 0 pulse(0 1 {first + 5.15n} 0.15n 75p {decision - 0.3n} 10n)
vwinner_b winner_b 0 pulse(0 1 {first + 5n + decision} 75p 50p {2.5n - decision - 75p} 10n)

* Unit 0's channel A decisions, later by 0.25 to 1 ns
vplateau_1 plateau_1 0 pulse(0 1 {first + 0.15n} 0.15n 75p {decision - 0.05n} 10n)
vwinner_1 winner_1 0 pulse(0 1 {first + decision + 0.25n} 75p 50p {2.25n - decision - 75p} 10n)
vplateau_2 plateau_2 0 pulse(0 1 {first + 0.15n} 0.15n 75p {decision + 0.2n} 10n)
vwinner_2 winner_2 0 pulse(0 1 {first + decision + 0.5n} 75p 50p {2n - decision - 75p} 10n)
vplateau_3 plateau_3 0 pulse(0 1 {first + 0.15n} 0.15n 75p {decision + 0.45n} 10n)
vwinner_3 winner_3 0 pulse(0 1 {first + decision + 0.75n} 75p 50p {1.75n - decision - 75p} 10n)
vplateau_4 plateau_4 0 pulse(0 1 {first + 0.15n} 0.15n 75p {decision + 0.7n} 10n)
vwinner_4 winner_4 0 pulse(0 1 {first + decision + 1n} 75p 50p {1.5n - decision - 75p} 10n)

* Comparator outputs at the rail of vsw, each through 100 ohm
.func pick(s, v0, v1, v2, v3, v4) {s < 0.5 ? v0 : s < 1.5 ? v1 : s < 2.5 ? v2 : s < 3.5 ? v3 : v4}
ba0p a0p_src 0 v = v(vsw)*(plateau*pick(sweep(clock(time)), v(plateau_a), v(plateau_1), v(plateau_2),
+ v(plateau_3), v(plateau_4)) + unit(0, time)*pick(sweep(clock(time)), v(winner_a), v(winner_1),
+ v(winner_2), v(winner_3), v(winner_4)))
ba0n a0n_src 0 v = v(vsw)*(plateau*pick(sweep(clock(time)), v(plateau_a), v(plateau_1), v(plateau_2),
+ v(plateau_3), v(plateau_4)) + (1 - unit(0, time))*pick(sweep(clock(time)), v(winner_a), v(winner_1),
+ v(winner_2), v(winner_3), v(winner_4)))
bb0p b0p_src 0 v = v(vsw)*(plateau*v(plateau_b) + unit(0, time)*v(winner_b))
bb0n b0n_src 0 v = v(vsw)*(plateau*v(plateau_b) + (1 - unit(0, time))*v(winner_b))
ba1p a1p_src 0 v = v(vsw)*(plateau*v(plateau_a) + unit(1, time)*v(winner_a))
ba1n a1n_src 0 v = v(vsw)*(plateau*v(plateau_a) + (1 - unit(1, time))*v(winner_a))
bb1p b1p_src 0 v = v(vsw)*(plateau*v(plateau_b) + unit(1, time)*v(winner_b))
bb1n b1n_src 0 v = v(vsw)*(plateau*v(plateau_b) + (1 - unit(1, time))*v(winner_b))
ba2p a2p_src 0 v = v(vsw)*(plateau*v(plateau_a) + unit(2, time)*v(winner_a))
ba2n a2n_src 0 v = v(vsw)*(plateau*v(plateau_a) + (1 - unit(2, time))*v(winner_a))
bb2p b2p_src 0 v = v(vsw)*(plateau*v(plateau_b) + unit(2, time)*v(winner_b))
bb2n b2n_src 0 v = v(vsw)*(plateau*v(plateau_b) + (1 - unit(2, time))*v(winner_b))
ba3p a3p_src 0 v = v(vsw)*(plateau*v(plateau_a) + unit(3, time)*v(winner_a))
ba3n a3n_src 0 v = v(vsw)*(plateau*v(plateau_a) + (1 - unit(3, time))*v(winner_a))
bb3p b3p_src 0 v = v(vsw)*(plateau*v(plateau_b) + unit(3, time)*v(winner_b))
bb3n b3n_src 0 v = v(vsw)*(plateau*v(plateau_b) + (1 - unit(3, time))*v(winner_b))
ra0p a0p_src a0p 100
ra0n a0n_src a0n 100
rb0p b0p_src b0p 100
rb0n b0n_src b0n 100
ra1p a1p_src a1p 100
ra1n a1n_src a1n 100
rb1p b1p_src b1p 100
rb1n b1n_src b1n 100
ra2p a2p_src a2p 100
ra2n a2n_src a2n 100
rb2p b2p_src b2p 100
rb2n b2n_src b2n 100
ra3p a3p_src a3p 100
ra3n a3n_src a3n 100
rb3p b3p_src b3p 100
rb3n b3n_src b3n 100

* NOR latches as in the quantizer
xl0 a0p a0n b0p b0n d0 db0 vsw 0 sr_latch
xl1 a1p a1n b1p b1n d1 db1 vsw 0 sr_latch
xl2 a2p a2n b2p b2n d2 db2 vsw 0 sr_latch
xl3 a3p a3n b3p b3n d3 db3 vsw 0 sr_latch

* Start at code 2, because a metastable start disturbs the bias lines for
* hundreds of ns.
.ic v(xl0.qb)=0 v(xl1.qb)=0 v(xl2.q)=0 v(xl3.q)=0

* C_eld to the second integrator's virtual ground, held at 0.40 V
vg2p g2p 0 0.4
vg2n g2n 0 0.4
xce0p g2n d0 cap_cmim w=2.47u l=2.47u m=1
xce0n g2p db0 cap_cmim w=2.47u l=2.47u m=1
xce1p g2n d1 cap_cmim w=2.47u l=2.47u m=1
xce1n g2p db1 cap_cmim w=2.47u l=2.47u m=1
xce2p g2n d2 cap_cmim w=2.47u l=2.47u m=1
xce2n g2p db2 cap_cmim w=2.47u l=2.47u m=1
xce3p g2n d3 cap_cmim w=2.47u l=2.47u m=1
xce3n g2p db3 cap_cmim w=2.47u l=2.47u m=1

* Code line wiring and the logic's input pins
cwd0 d0 0 20f
cwd1 d1 0 20f
cwd2 d2 0 20f
cwd3 d3 0 20f
cwdb0 db0 0 20f
cwdb1 db1 0 20f
cwdb2 db2 0 20f
cwdb3 db3 0 20f
cpin0 d0 0 5f
cpin1 d1 0 5f
cpin2 d2 0 5f
cpin3 d3 0 5f

* DAC units into the first integrator's virtual grounds, held at 0.40 V
* The measuring sources short the 40 fF of wiring, so OTA1's own impedance at
* its virtual ground is not part of this bench.
xdac0 d0 db0 vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac1 d1 db1 vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac2 d2 db2 vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
xdac3 d3 db3 vgn vgp pbias nbias pcas ncas pd vdd 0 dac_unit
vmgn vgn 0 0.4
vmgp vgp 0 0.4
cwgp vgp 0 40f
cwgn vgn 0 40f

.control
set num_threads=1
* Tighten the tolerances because a transition's error is a fraction of a fC.
option reltol=1e-4 abstol=1e-13
save vmgn#branch vmgp#branch a0p a0n d0 db0 xdac0.src xdac0.snk pbias nbias vsw
tran 10p 1421.2n 0 50p

* Integrate the differential charge of each clock, half of vgn less vgp
let clocks = 284
let q = unitvec(clocks)*0
let k = 0
while k < clocks
  let from = 1.2n + 5n*k
  let to = from + 5n
  meas tran charge_n integ i(vmgn) from=$&from to=$&to
  meas tran charge_p integ i(vmgp) from=$&from to=$&to
  let q[k] = 1e15*(charge_n - charge_p)/2
  unlet charge_n charge_p
  let k = k + 1
end

* Read each thermometer code from the last 4 clocks of its hold, up and down
let up = unitvec(5)*0
let down = unitvec(5)*0
let c = 0
while c < 5
  let last_up = 8 + 8*c + 7
  let last_down = 8 + 8*(8 - c) + 7
  let up[c] = mean(q[last_up - 3, last_up])
  let down[c] = mean(q[last_down - 3, last_down])
  let c = c + 1
end
let steady = (up + down)/2
let q_code0_fc = steady[0]
let q_code1_fc = steady[1]
let q_code2_fc = steady[2]
let q_code3_fc = steady[3]
let q_code4_fc = steady[4]
let unit_fc = (steady[4] - steady[0])/8
let code_hysteresis_fc = vecmax(abs(up - down))
let inl_fc = vecmax(abs(steady - steady[0] - unit_fc*2*vector(5)))
print q_code0_fc q_code1_fc q_code2_fc q_code3_fc q_code4_fc unit_fc code_hysteresis_fc inl_fc

* Add up each single step's first 4 clocks against its new code
let on_step = unitvec(4)*0
let off_step = unitvec(4)*0
let c = 0
while c < 4
  let first_on = 8 + 8*(c + 1)
  let first_off = 8 + 8*(8 - c)
  let on_step[c] = 4*mean(q[first_on, first_on + 3]) - 4*steady[c + 1]
  let off_step[c] = 4*mean(q[first_off, first_off + 3]) - 4*steady[c]
  let c = c + 1
end
let step_error = (on_step + off_step)/2
let e_step01_fc = step_error[0]
let e_step12_fc = step_error[1]
let e_step23_fc = step_error[2]
let e_step34_fc = step_error[3]
let on_time_ps = -1e3*mean(on_step)/(2*unit_fc/5)
let off_time_ps = 1e3*mean(off_step)/(2*unit_fc/5)
print e_step01_fc e_step12_fc e_step23_fc e_step34_fc on_time_ps off_time_ps

* Compare each moving code's last 12 clocks with the same code held
let held1 = mean(q[88, 95])
let held2 = mean(q[128, 135])
let held3 = mean(q[192, 199])
let e_c1_n2_fc = (mean(q[108, 119]) - held1)/2
let e_c2_n2_fc = (mean(q[148, 159]) - held2)/2
let e_c2_n4_fc = (mean(q[172, 183]) - held2)/4
let e_c3_n2_fc = (mean(q[212, 223]) - held3)/2
let e_c1_n2_pct = 100*e_c1_n2_fc/unit_fc
let e_c2_n2_pct = 100*e_c2_n2_fc/unit_fc
let e_c2_n4_pct = 100*e_c2_n4_fc/unit_fc
let e_c3_n2_pct = 100*e_c3_n2_fc/unit_fc
let e_odd_fc = (e_c3_n2_fc - e_c1_n2_fc)/2
let e_even_fc = (e_c3_n2_fc + e_c1_n2_fc)/2
print e_c1_n2_fc e_c2_n2_fc e_c2_n4_fc e_c3_n2_fc e_odd_fc e_even_fc
print e_c1_n2_pct e_c2_n2_pct e_c2_n4_pct e_c3_n2_pct

* Fit the set-delay sweep, one delayed set every second clock
let delay_ns = 0.25*vector(5)
let toggle = unitvec(5)*0
let j = 0
while j < 5
  let last = 224 + 12*j + 11
  let toggle[j] = mean(q[last - 7, last])
  let j = j + 1
end
let slope_fc_per_ns = 2*mean((delay_ns - mean(delay_ns))*(toggle - mean(toggle)))/mean((delay_ns - mean(delay_ns))^2)
let slope_residual_fc = 2*vecmax(abs(toggle - mean(toggle) - slope_fc_per_ns/2*(delay_ns - mean(delay_ns))))
let e_toggle_fc = toggle[0] - (held1 + held2)/2
print slope_fc_per_ns slope_residual_fc e_toggle_fc

* Read unit 0's set at clock 16 and reset at clock 72
let half = 0.5*v(vsw)[0]
let low = 0.1*v(vsw)[0]
let high = 0.9*v(vsw)[0]
meas tran set_in when v(a0p)=$&half rise=1 from=81.2n to=86.2n
meas tran set_d when v(d0)=$&half rise=1 from=81.2n to=86.2n
meas tran set_db when v(db0)=$&half fall=1 from=81.2n to=86.2n
meas tran set_d_low when v(d0)=$&low rise=1 from=81.2n to=86.2n
meas tran set_d_high when v(d0)=$&high rise=1 from=81.2n to=86.2n
meas tran set_db_high when v(db0)=$&high fall=1 from=81.2n to=86.2n
meas tran set_db_low when v(db0)=$&low fall=1 from=81.2n to=86.2n
meas tran set_cross when v(d0)=v(db0) from=81.2n to=86.2n
meas tran set_cross_v find v(d0) at=$&set_cross
meas tran reset_in when v(a0n)=$&half rise=1 from=361.2n to=366.2n
meas tran reset_d when v(d0)=$&half fall=1 from=361.2n to=366.2n
meas tran reset_db when v(db0)=$&half rise=1 from=361.2n to=366.2n
meas tran reset_d_high when v(d0)=$&high fall=1 from=361.2n to=366.2n
meas tran reset_d_low when v(d0)=$&low fall=1 from=361.2n to=366.2n
meas tran reset_db_low when v(db0)=$&low rise=1 from=361.2n to=366.2n
meas tran reset_db_high when v(db0)=$&high rise=1 from=361.2n to=366.2n
meas tran reset_cross when v(d0)=v(db0) from=361.2n to=366.2n
meas tran reset_cross_v find v(d0) at=$&reset_cross
let set_to_d_ps = 1e12*(set_d - set_in)
let set_to_db_ps = 1e12*(set_db - set_in)
let reset_to_db_ps = 1e12*(reset_db - reset_in)
let reset_to_d_ps = 1e12*(reset_d - reset_in)
let d_rise_ps = 1e12*(set_d_high - set_d_low)
let db_fall_ps = 1e12*(set_db_low - set_db_high)
let d_fall_ps = 1e12*(reset_d_low - reset_d_high)
let db_rise_ps = 1e12*(reset_db_high - reset_db_low)
let set_cross_mv = 1e3*set_cross_v
let reset_cross_mv = 1e3*reset_cross_v
let vsw_mv = 1e3*v(vsw)[0]
print set_to_d_ps set_to_db_ps reset_to_db_ps reset_to_d_ps
print d_rise_ps db_fall_ps d_fall_ps db_rise_ps set_cross_mv reset_cross_mv vsw_mv

* Read unit 0's source and sink nodes across both transitions
meas tran src_rest avg v(xdac0.src) from=76.2n to=81.2n
meas tran src_set max v(xdac0.src) from=81.2n to=86.2n
meas tran snk_rest avg v(xdac0.snk) from=76.2n to=81.2n
meas tran snk_set_max max v(xdac0.snk) from=81.2n to=86.2n
meas tran snk_set_min min v(xdac0.snk) from=81.2n to=86.2n
meas tran src_reset max v(xdac0.src) from=361.2n to=366.2n
meas tran snk_reset_max max v(xdac0.snk) from=361.2n to=366.2n
meas tran snk_reset_min min v(xdac0.snk) from=361.2n to=366.2n
let src_set_mv = 1e3*(src_set - src_rest)
let src_reset_mv = 1e3*(src_reset - src_rest)
let snk_set_mv = 1e3*max(snk_set_max - snk_rest, snk_rest - snk_set_min)
let snk_reset_mv = 1e3*max(snk_reset_max - snk_rest, snk_rest - snk_reset_min)
print src_set_mv src_reset_mv snk_set_mv snk_reset_mv

* Compare the bias lines under 4 transitions a clock with a steady code
meas tran pbias_steady_max max v(pbias) from=641.2n to=681.2n
meas tran pbias_steady_min min v(pbias) from=641.2n to=681.2n
meas tran pbias_moving_max max v(pbias) from=861.2n to=921.2n
meas tran pbias_moving_min min v(pbias) from=861.2n to=921.2n
meas tran pbias_steady avg v(pbias) from=641.2n to=681.2n
meas tran pbias_moving avg v(pbias) from=861.2n to=921.2n
meas tran nbias_steady_max max v(nbias) from=641.2n to=681.2n
meas tran nbias_steady_min min v(nbias) from=641.2n to=681.2n
meas tran nbias_moving_max max v(nbias) from=861.2n to=921.2n
meas tran nbias_moving_min min v(nbias) from=861.2n to=921.2n
meas tran nbias_steady avg v(nbias) from=641.2n to=681.2n
meas tran nbias_moving avg v(nbias) from=861.2n to=921.2n
let pbias_ripple_mv = 1e3*(pbias_moving_max - pbias_moving_min)
let pbias_shift_mv = 1e3*(pbias_moving - pbias_steady)
let nbias_ripple_mv = 1e3*(nbias_moving_max - nbias_moving_min)
let nbias_shift_mv = 1e3*(nbias_moving - nbias_steady)
let pbias_steady_ripple_mv = 1e3*(pbias_steady_max - pbias_steady_min)
print pbias_ripple_mv pbias_shift_mv nbias_ripple_mv nbias_shift_mv pbias_steady_ripple_mv
.endc
.end
