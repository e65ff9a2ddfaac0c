reference settling with both channels switching

.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/quantizer.spice

* The select lines move 1.5 ns of logic after the slowest decision of the
* edge before, as SEL_NEXT follows the code. An operating point gives the
* quantizer step of this corner, which sets V2. Every later time counts from
* tstart, a multiple of the clock period after the clock generator's switched
* supply has come up.
.param trelease=1n
.param tstart=10n
.param v1_diff=45m
.csparam tstart={tstart}

* supplies and reference through 1 kohm and 100 nF
vdd vdd 0 {vdd}
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n

* The quantizer and the clock generator start in power-down and are released
* through 1 kohm with a 1 ns edge. The bias block and OTA2 run from the start,
* because their start-up takes hundreds of ns at 10 ps steps and is the
* start-up bench's subject.
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rpd pd_source pd 1k
vpd_bias pd_bias_source 0 0
rpd_bias pd_bias_source pd_bias 1k

* bias block feeding the ladder and OTA2, OTA1's bias pin as its diode
xbias vref pd_bias ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xota1_pin ib1 ib1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1
cwib1 ib1 0 20f
cwib2 ib2 0 20f
cwilad ilad 0 20f

* V2 from OTA2 in the loop filter's own network, as a stage that holds V2 at
* 0.45 of a step, 5 % of a step short of the upper inner threshold. The
* sources stand for OTA1's output and virtual ground, the output's common mode
* set so that OTA2's inputs sit near 0.40 V. The network's code lines are
* grounded, because V2 is held still.
xota2 g2p g2n v2p v2n vcmr ib2 pd_bias vdd 0 ota
vv1p v1p_source 0 {0.50 + v1_diff/2}
vv1n v1n_source 0 {0.50 - v1_diff/2}
rv1p v1p_source v1p 200
rv1n v1n_source v1n 200
vvg vg 0 0.40
xnetwork vg vg vg vg v1p v1n g2p g2n v2p v2n 0 0 0 0 0 0 0 0 0 filter_network

* DC feedback of about 10 kohm around OTA2, near R2, so that OTA2's feedback
* factor stays close to the loop's. V1 is set from the ratio that the
* operating point gives, and then from V2 in a first run, so the feedback
* need not match R2.
xrfp v2n g2p 0 rsil w=1u l=1455u m=1 b=0
xrfn v2p g2n 0 rsil w=1u l=1455u m=1 b=0

* With its outputs at VDD the stage also holds its inputs above the input
* pair's range, a second stable state that the operating point can find. The
* transient's operating point is therefore taken with V2 and OTA2's inputs
* held near the intended state, which the stage leaves within a few ns of the
* start.
.ic v(v2p)=0.32 v(v2n)=0.28 v(g2p)=0.40 v(g2n)=0.40

* V2 wiring to both channels
cwv2p v2p 0 30f
cwv2n v2n 0 30f

* clock through 50 ohm with 50 ps edges, 50 % points at 2 ns + 5 ns * n
vclk clk_source 0 pulse(0 {vdd} 1.975n 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen

* estimated clock wiring from the clock generator to the channels, and the
* logic's clock pin
cwcka cka 0 15f
cwckb ckb 0 15f
cwlea lea 0 10f
cwleb leb 0 10f
cwlogic clk_logic 0 25f

* Pointer sequence for the channel that samples next, set at each CLK edge.
* Both channels load pointer 0 from reset first, then the channel on the edge
* at tstart + 22 ns steps 1, 2, 3 and 0 taps, the other 2, 3 and 1.
vnext0 n0 0 pwl(0 {vdd} {tstart + 17n - 25p} {vdd} {tstart + 17n + 25p} 0)
vnext1 n1 0 pwl(0 0 {tstart + 17n - 25p} 0 {tstart + 17n + 25p} {vdd} {tstart + 22n - 25p} {vdd} {tstart + 22n + 25p} 0
+ {tstart + 32n - 25p} 0 {tstart + 32n + 25p} {vdd} {tstart + 37n - 25p} {vdd} {tstart + 37n + 25p} 0)
vnext2 n2 0 pwl(0 0 {tstart + 22n - 25p} 0 {tstart + 22n + 25p} {vdd} {tstart + 27n - 25p} {vdd} {tstart + 27n + 25p} 0
+ {tstart + 37n - 25p} 0 {tstart + 37n + 25p} {vdd})
vnext3 n3 0 pwl(0 0 {tstart + 27n - 25p} 0 {tstart + 27n + 25p} {vdd} {tstart + 32n - 25p} {vdd} {tstart + 32n + 25p} 0)

* A unit has decided when its comparator has decided and the NOR latch's
* output holds that decision, so the latch's delay counts where the code line
* moves. A channel's decision is complete when all four units have decided.
adecision [xq.a0p xq.a0n xq.a1p xq.a1n xq.a2p xq.a2n xq.a3p xq.a3n
+ xq.b0p xq.b0n xq.b1p xq.b1n xq.b2p xq.b2n xq.b3p xq.b3n n0 n1 n2 n3]
+ [ka0p ka0n ka1p ka1n ka2p ka2n ka3p ka3n kb0p kb0n kb1p kb1n kb2p kb2n kb3p kb3n
+ next0 next1 next2 next3] reader
alines [d0 db0 d1 db1 d2 db2 d3 db3] [kd0 kdb0 kd1 kdb1 kd2 kdb2 kd3 kdb3] reader
aa0p [ka0p kd0] sa0p every
aa0n [ka0n kdb0] sa0n every
aa1p [ka1p kd1] sa1p every
aa1n [ka1n kdb1] sa1n every
aa2p [ka2p kd2] sa2p every
aa2n [ka2n kdb2] sa2n every
aa3p [ka3p kd3] sa3p every
aa3n [ka3n kdb3] sa3n every
ab0p [kb0p kd0] sb0p every
ab0n [kb0n kdb0] sb0n every
ab1p [kb1p kd1] sb1p every
ab1n [kb1n kdb1] sb1n every
ab2p [kb2p kd2] sb2p every
ab2n [kb2n kdb2] sb2n every
ab3p [kb3p kd3] sb3p every
ab3n [kb3n kdb3] sb3n every
aa0 [sa0p sa0n] deca0 either
aa1 [sa1p sa1n] deca1 either
aa2 [sa2p sa2n] deca2 either
aa3 [sa3p sa3n] deca3 either
ab0 [sb0p sb0n] decb0 either
ab1 [sb1p sb1n] decb1 either
ab2 [sb2p sb2n] decb2 either
ab3 [sb3p sb3n] decb3 either
adonea [deca0 deca1 deca2 deca3] donea every
adoneb [decb0 decb1 decb2 decb3] doneb every
adone [donea doneb] done either

* SEL_NEXT takes the next pointer when the decision is complete and drives
* the select lines 1.5 ns later through the standard cells' 2 kohm
alatch0 next0 done NULL NULL take0 NULL pointer_one
alatch1 next1 done NULL NULL take1 NULL pointer_zero
alatch2 next2 done NULL NULL take2 NULL pointer_zero
alatch3 next3 done NULL NULL take3 NULL pointer_zero
alogic0 take0 late0 logic
alogic1 take1 late1 logic
alogic2 take2 late2 logic
alogic3 take3 late3 logic
adrive [late0 late1 late2 late3] [s0 s1 s2 s3] drive
.model reader adc_bridge(in_low={vdd/2 - 10m} in_high={vdd/2 + 10m} rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.model every d_and(rise_delay=1p fall_delay=1p)
.model pointer_one d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model pointer_zero d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model logic d_buffer(rise_delay=1.5n fall_delay=1.5n)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rsel0 s0 sel0 2k
rsel1 s1 sel1 2k
rsel2 s2 sel2 2k
rsel3 s3 sel3 2k
cwsel0 sel0 0 20f
cwsel1 sel1 0 20f
cwsel2 sel2 0 20f
cwsel3 sel3 0 20f

* expected pointer on edges tstart + 22, 32, 42 and 52 ns and on 27, 37 and 47 ns
vpeven peven 0 pwl(0 0 {tstart + 15n} 0 {tstart + 15.01n} 1 {tstart + 25n} 1 {tstart + 25.01n} 3
+ {tstart + 35n} 3 {tstart + 35.01n} 2)
vpodd podd 0 pwl(0 0 {tstart + 20n} 0 {tstart + 20.01n} 2 {tstart + 30n} 2 {tstart + 30.01n} 1
+ {tstart + 40n} 1 {tstart + 40.01n} 2)

xq v2p v2n ilad vcmr cka ckb lea leb pd sel0 sel1 sel2 sel3 d0 db0 d1 db1 d2 db2 d3 db3 vsw 0 quantizer

* estimated wiring from the ladder to both channels
cw0 xq.tap0 0 20f
cw1 xq.tap1 0 20f
cw2 xq.tap2 0 20f
cw3 xq.tap3 0 20f

* retiming latch gates, wiring and logic pin on each code line
cd0 d0 0 30f
cdb0 db0 0 25f
cd1 d1 0 30f
cdb1 db1 0 25f
cd2 d2 0 30f
cdb2 db2 0 25f
cd3 d3 0 30f
cdb3 db3 0 25f

.save vdd clk cka ckb sel0 sel1 sel2 sel3 peven podd v1p v1n g2p g2n v2p v2n
.save v(xq.tap0) v(xq.tap1) v(xq.tap2) v(xq.tap3)
.save v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n) v(xq.a3p) v(xq.a3n)
.save v(xq.b0p) v(xq.b0n) v(xq.b1p) v(xq.b1n) v(xq.b2p) v(xq.b2n) v(xq.b3p) v(xq.b3n)
.save d0 db0 d1 db1 d2 db2 d3 db3
.save v(xq.xa.refp0) v(xq.xa.refn0) v(xq.xa.refp1) v(xq.xa.refn1)
.save v(xq.xa.refp2) v(xq.xa.refn2) v(xq.xa.refp3) v(xq.xa.refn3)
.save v(xq.xb.refp0) v(xq.xb.refn0) v(xq.xb.refp1) v(xq.xb.refn1)
.save v(xq.xb.refp2) v(xq.xb.refn2) v(xq.xb.refp3) v(xq.xb.refn3)

.control
set num_threads=1

* Set V1 so that V2 sits at 0.45 of the quantizer step of this corner. The
* stage's gain is the feedback resistor over R2, read from the currents that
* meet at OTA2's inputs, which holds in either state of the operating point.
op
let step = (v(xq.tap3) - v(xq.tap0))*2/3
let v2_wanted = 0.45*step
let gain_p = (v(g2p) - v(v2n))/(v(v1p) - v(g2p))
let gain_n = (v(g2n) - v(v2p))/(v(v1n) - v(g2n))
let stage_gain = (gain_p + gain_n)/2
let gain_found = (stage_gain gt 0.5) and (stage_gain lt 2)
if gain_found
  let v1_wanted = v2_wanted/stage_gain
else
  echo "error: the feedback resistor over R2 reads $&stage_gain at the operating point"
  quit 1
end
set v2_wanted = $&v2_wanted
set v1_wanted = $&v1_wanted
alterparam v1_diff = $v1_wanted
reset

* Scale V1 for the gain that OTA2 loses to its finite loop gain, from V2 in a
* first run of coarse steps. V2 drifts by a few tenths of a mV as the
* pointers rotate, so this run covers the same edges.
let run_end = tstart + 54.5e-9
set run_end = "$&run_end"
tran 20p $run_end
let first_window = tstart + 20e-9
let v2 = v(v2p) - v(v2n)
meas tran v2_trial avg v2 from=$&first_window to=$run_end
let v2_near = (v2_trial gt 0.5*$v2_wanted) and (v2_trial lt 1.5*$v2_wanted)
let v1_scaled = $v1_wanted*$v2_wanted/v2_trial
let v1_found = v2_near and (v1_scaled gt 0) and (v1_scaled lt 0.2)
if v1_found
  alterparam v1_diff = $&v1_scaled
else
  echo "error: V2 averaged $&v2_trial V against $v2_wanted V"
  quit 1
end
reset

* run the switched edges to the end of the last edge's decision window
tran 10p $run_end
let vh = v(vdd)[0]/2
let either = v(cka) + v(ckb)
let t = time - tstart

* time each unit's decision from its sampling edge, through its NOR latch
let clock = either gt vh
let unit0 = (((v(xq.a0p) gt vh) or (v(xq.b0p) gt vh)) and (v(d0) gt vh)) or (((v(xq.a0n) gt vh) or (v(xq.b0n) gt vh)) and (v(db0) gt vh))
let unit1 = (((v(xq.a1p) gt vh) or (v(xq.b1p) gt vh)) and (v(d1) gt vh)) or (((v(xq.a1n) gt vh) or (v(xq.b1n) gt vh)) and (v(db1) gt vh))
let unit2 = (((v(xq.a2p) gt vh) or (v(xq.b2p) gt vh)) and (v(d2) gt vh)) or (((v(xq.a2n) gt vh) or (v(xq.b2n) gt vh)) and (v(db2) gt vh))
let unit3 = (((v(xq.a3p) gt vh) or (v(xq.b3p) gt vh)) and (v(d3) gt vh)) or (((v(xq.a3n) gt vh) or (v(xq.b3n) gt vh)) and (v(db3) gt vh))
let decision_ns = 0
let edge = 17e-9
while edge lt 53e-9
  let inside = (t gt edge - 0.2e-9) and (t lt edge + 2.4e-9)
  let sample = vecmin(time + 1 - clock*inside)
  let edge_ns = 0
  foreach c 0 1 2 3
    let decided = (vecmin(time + 1 - unit$c*inside) - sample)*1e9
    let edge_ns = (edge_ns + decided + abs(edge_ns - decided))/2
  end
  let edge_at = edge*1e9
  echo "edge at tstart + $&edge_at ns: slowest decision $&edge_ns ns"
  if edge_at lt 18
    let first_decision_ns = edge_ns
  end
  let decision_ns = (decision_ns + edge_ns + abs(decision_ns - edge_ns))/2
  let edge = edge + 5e-9
end
let decided_in_time = decision_ns lt 2
if decided_in_time
  echo "slowest decision $&decision_ns ns"
else
  echo "error: a comparator did not decide within 2 ns of its sampling edge"
  quit 1
end

* Take the static thresholds and the quantizer step from the taps at time
* zero, where power-down holds every switch off.
let th0 = v(xq.tap0)[0] - v(xq.tap3)[0]
let th1 = v(xq.tap1)[0] - v(xq.tap2)[0]
let th2 = -th1
let th3 = -th0
let lsb = (th3 - th0)/3
let first_window = tstart + 20e-9
if (lsb lt 0.04) or (lsb gt 0.16)
  echo "error: the ladder gives a step of $&lsb V in power-down"
  quit 1
end

* find which channel samples on the edge at tstart + 7 ns
let edge_from = tstart + 6e-9
meas tran clock_edge when v(clk)=vh rise=1 from=$&edge_from
meas tran sampled when either=vh rise=1 from=$&edge_from
meas tran level_a find v(cka) at=$&sampled
let edge_delay_ns = (sampled - clock_edge)*1e9
if level_a gt vh/2
  let pa = v(podd)
  let pb = v(peven)
else
  let pa = v(peven)
  let pb = v(podd)
end

* Check that SEL1 moved 1.5 ns after the slowest decision on the edge at
* tstart + 17 ns, allowing 0.3 ns for the bridge threshold and for the 2 kohm
* drive into the line.
let edge_from = tstart + 16e-9
meas tran sampled when either=vh rise=1 from=$&edge_from
meas tran sel_edge when v(sel1)=vh rise=1
let select_delay_ns = (sel_edge - sampled)*1e9
let select_after_ns = select_delay_ns - first_decision_ns - 1.5
let select_timed = (select_after_ns gt 0) and (select_after_ns lt 0.3)
if select_timed
  echo "SEL1 moved $&select_after_ns ns after the decision and 1.5 ns"
else
  echo "error: SEL1 moved $&select_delay_ns ns after the sampling edge"
  quit 1
end

* decode the expected pointers
let qa0 = pa lt 0.5
let qa1 = (pa gt 0.5) and (pa lt 1.5)
let qa2 = (pa gt 1.5) and (pa lt 2.5)
let qa3 = pa gt 2.5
let qb0 = pb lt 0.5
let qb1 = (pb gt 0.5) and (pb lt 1.5)
let qb2 = (pb gt 1.5) and (pb lt 2.5)
let qb3 = pb gt 2.5

* expected threshold of comparator i is T((i - p) mod 4)
let ta0 = qa0*th0 + qa1*th3 + qa2*th2 + qa3*th1
let ta1 = qa0*th1 + qa1*th0 + qa2*th3 + qa3*th2
let ta2 = qa0*th2 + qa1*th1 + qa2*th0 + qa3*th3
let ta3 = qa0*th3 + qa1*th2 + qa2*th1 + qa3*th0
let tb0 = qb0*th0 + qb1*th3 + qb2*th2 + qb3*th1
let tb1 = qb0*th1 + qb1*th0 + qb2*th3 + qb3*th2
let tb2 = qb0*th2 + qb1*th1 + qb2*th0 + qb3*th3
let tb3 = qb0*th3 + qb1*th2 + qb2*th1 + qb3*th0

* mark each window from the sampling edge through the decision
let late = time gt first_window
let wa0 = late and (v(cka) gt vh) and (v(xq.a0p) lt vh) and (v(xq.a0n) lt vh)
let wa1 = late and (v(cka) gt vh) and (v(xq.a1p) lt vh) and (v(xq.a1n) lt vh)
let wa2 = late and (v(cka) gt vh) and (v(xq.a2p) lt vh) and (v(xq.a2n) lt vh)
let wa3 = late and (v(cka) gt vh) and (v(xq.a3p) lt vh) and (v(xq.a3n) lt vh)
let wb0 = late and (v(ckb) gt vh) and (v(xq.b0p) lt vh) and (v(xq.b0n) lt vh)
let wb1 = late and (v(ckb) gt vh) and (v(xq.b1p) lt vh) and (v(xq.b1n) lt vh)
let wb2 = late and (v(ckb) gt vh) and (v(xq.b2p) lt vh) and (v(xq.b2n) lt vh)
let wb3 = late and (v(ckb) gt vh) and (v(xq.b3p) lt vh) and (v(xq.b3n) lt vh)

* weigh the reference error in steps of this corner by the windows
let ea0 = wa0*abs(v(xq.xa.refp0) - v(xq.xa.refn0) - ta0)/lsb
let ea1 = wa1*abs(v(xq.xa.refp1) - v(xq.xa.refn1) - ta1)/lsb
let ea2 = wa2*abs(v(xq.xa.refp2) - v(xq.xa.refn2) - ta2)/lsb
let ea3 = wa3*abs(v(xq.xa.refp3) - v(xq.xa.refn3) - ta3)/lsb
let eb0 = wb0*abs(v(xq.xb.refp0) - v(xq.xb.refn0) - tb0)/lsb
let eb1 = wb1*abs(v(xq.xb.refp1) - v(xq.xb.refn1) - tb1)/lsb
let eb2 = wb2*abs(v(xq.xb.refp2) - v(xq.xb.refn2) - tb2)/lsb
let eb3 = wb3*abs(v(xq.xb.refp3) - v(xq.xb.refn3) - tb3)/lsb
let ea01 = (ea0 + ea1 + abs(ea0 - ea1))/2
let ea23 = (ea2 + ea3 + abs(ea2 - ea3))/2
let ea = (ea01 + ea23 + abs(ea01 - ea23))/2
let eb01 = (eb0 + eb1 + abs(eb0 - eb1))/2
let eb23 = (eb2 + eb3 + abs(eb2 - eb3))/2
let eb = (eb01 + eb23 + abs(eb01 - eb23))/2

* split the worst error by channel and step
let error_a_lsb = vecmax(ea)
let error_b_lsb = vecmax(eb)
let error_lsb = vecmax(ea + eb)
let error_step1_lsb = vecmax((ea + eb)*((t gt 21e-9)*(t lt 26e-9) + (t gt 46e-9)*(t lt 51e-9)))
let error_step2_lsb = vecmax((ea + eb)*((t gt 26e-9)*(t lt 31e-9) + (t gt 31e-9)*(t lt 36e-9)))
let error_step3_lsb = vecmax((ea + eb)*((t gt 36e-9)*(t lt 41e-9) + (t gt 41e-9)*(t lt 46e-9)))

* V2 as held by OTA2
let v2 = v(v2p) - v(v2n)
meas tran v2_average avg v2 from=$&first_window to=$run_end
let v2_mv = v2_average*1e3

let lsb_mv = lsb*1e3
let v2_wanted_mv = $v2_wanted*1e3
print edge_delay_ns select_delay_ns v2_mv v2_wanted_mv lsb_mv decision_ns
print error_a_lsb error_b_lsb
print error_step1_lsb error_step2_lsb error_step3_lsb
print error_lsb
.endc

.end
