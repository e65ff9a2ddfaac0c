reference settling with both channels switching

.include $ROOT/spice/channel.spice
.include $ROOT/spice/quantizer.spice

* supplies
vdd vdd 0 {vdd}

* The bias block's PMOS mirror is a 200 uA source with 50 fF of drain capacitance.
ilad vdd iin 200u
clad iin 0 50f

* An unloaded copy of the ladder gives the static thresholds, because the
* select latches may power up with several switches on and short the taps.
iref vdd iref 200u
xreference iref ref0 ref1 ref2 ref3 refcm 0 ladder

* hold V2 45 mV above zero, 5 mV short of the +50 mV threshold
ecm cm 0 vcmr 0 1
vyp v2ps cm 22.5m
vyn v2ns cm -22.5m
rv2p v2ps v2p 1k
rv2n v2ns v2n 1k

* OTA2's output stage and C2 hold V2 with about 500 fF a side.
cv2p v2p 0 500f
cv2n v2n 0 500f

* clock through 50 ohm with 50 ps edges, 50 % points at 2 ns + 5 ns * n
vclk clk0 0 pulse(0 {vdd} 1.975n 50p 50p 2.45n 5n)
rclk clk0 clk 50
vpd pd0 0 0
rpd pd0 pd 1k
xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen
cclk clk_logic 0 5f

* Each pointer reaches the bus 0.5 ns of decision plus 1.5 ns of logic after
* the sampling edge, which the clock generator delays by at most 0.35 ns.
* The channel on even edges steps 1, 2, 3 and 0 taps, the other 2, 3 and 1.
vsel0 s0 0 pwl(0 {vdd} 19.325n {vdd} 19.375n 0)
vsel1 s1 0 pwl(0 0 19.325n 0 19.375n {vdd} 24.325n {vdd} 24.375n 0 34.325n 0 34.375n {vdd} 39.325n {vdd} 39.375n 0)
vsel2 s2 0 pwl(0 0 24.325n 0 24.375n {vdd} 29.325n {vdd} 29.375n 0 39.325n 0 39.375n {vdd})
vsel3 s3 0 pwl(0 0 29.325n 0 29.375n {vdd} 34.325n {vdd} 34.375n 0)
rsel0 s0 sel0 2k
rsel1 s1 sel1 2k
rsel2 s2 sel2 2k
rsel3 s3 sel3 2k

* expected pointer on even and odd edges
vpeven peven 0 pwl(0 0 17n 0 17.01n 1 27n 1 27.01n 3 37n 3 37.01n 2)
vpodd podd 0 pwl(0 0 22n 0 22.01n 2 32n 2 32.01n 1 42n 1 42.01n 2)

xq v2p v2n iin vcmr cka ckb lea leb sel0 sel1 sel2 sel3 d0 db0 d1 db1 d2 db2 d3 db3 vsw 0 quantizer

* estimated wire loads, 20 fF on routed nets and 10 fF on each reference line
cw0 xq.tap0 0 20f
cw1 xq.tap1 0 20f
cw2 xq.tap2 0 20f
cw3 xq.tap3 0 20f
cwa0p xq.xa.refp0 0 10f
cwa0n xq.xa.refn0 0 10f
cwa1p xq.xa.refp1 0 10f
cwa1n xq.xa.refn1 0 10f
cwa2p xq.xa.refp2 0 10f
cwa2n xq.xa.refn2 0 10f
cwa3p xq.xa.refp3 0 10f
cwa3n xq.xa.refn3 0 10f
cwb0p xq.xb.refp0 0 10f
cwb0n xq.xb.refn0 0 10f
cwb1p xq.xb.refp1 0 10f
cwb1n xq.xb.refn1 0 10f
cwb2p xq.xb.refp2 0 10f
cwb2n xq.xb.refn2 0 10f
cwb3p xq.xb.refp3 0 10f
cwb3n xq.xb.refn3 0 10f

* DAC switch gates, C_eld and logic pin on each code line
cd0 d0 0 100f
cdb0 db0 0 100f
cd1 d1 0 100f
cdb1 db1 0 100f
cd2 d2 0 100f
cdb2 db2 0 100f
cd3 d3 0 100f
cdb3 db3 0 100f

.save vdd clk cka ckb peven podd ref0 ref1 ref2 ref3
.save v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n) v(xq.a3p) v(xq.a3n)
.save v(xq.b0p) v(xq.b0n) v(xq.b1p) v(xq.b1n) v(xq.b2p) v(xq.b2n) v(xq.b3p) v(xq.b3n)
.save v(xq.xa.refp0) v(xq.xa.refn0) v(xq.xa.refp1) v(xq.xa.refn1)
.save v(xq.xa.refp2) v(xq.xa.refn2) v(xq.xa.refp3) v(xq.xa.refn3)
.save v(xq.xb.refp0) v(xq.xb.refn0) v(xq.xb.refp1) v(xq.xb.refn1)
.save v(xq.xb.refp2) v(xq.xb.refn2) v(xq.xb.refp3) v(xq.xb.refn3)

.control
set num_threads=1
tran 10p 53.5n

* take the static thresholds from the unloaded ladder
let vh = v(vdd)[0]/2
let th0 = v(ref0)[0] - v(ref3)[0]
let th1 = v(ref1)[0] - v(ref2)[0]
let th2 = -th1
let th3 = -th0

* find which channel the divider starts on
meas tran clock_edge when v(clk)=vh rise=1
meas tran first_a when v(cka)=vh rise=1
meas tran first_b when v(ckb)=vh rise=1
if first_a lt first_b
  let pa = v(peven)
  let pb = v(podd)
  let edge_delay_ns = (first_a - clock_edge)*1e9
else
  let pa = v(podd)
  let pb = v(peven)
  let edge_delay_ns = (first_b - clock_edge)*1e9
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

* Mark each window from the sampling edge through the decision, starting at
* 20 ns, because the select latches power up in any state and may short the
* taps until each has been enabled once.
let wa0 = (time gt 20e-9) and (v(cka) gt vh) and (v(xq.a0p) lt vh) and (v(xq.a0n) lt vh)
let wa1 = (time gt 20e-9) and (v(cka) gt vh) and (v(xq.a1p) lt vh) and (v(xq.a1n) lt vh)
let wa2 = (time gt 20e-9) and (v(cka) gt vh) and (v(xq.a2p) lt vh) and (v(xq.a2n) lt vh)
let wa3 = (time gt 20e-9) and (v(cka) gt vh) and (v(xq.a3p) lt vh) and (v(xq.a3n) lt vh)
let wb0 = (time gt 20e-9) and (v(ckb) gt vh) and (v(xq.b0p) lt vh) and (v(xq.b0n) lt vh)
let wb1 = (time gt 20e-9) and (v(ckb) gt vh) and (v(xq.b1p) lt vh) and (v(xq.b1n) lt vh)
let wb2 = (time gt 20e-9) and (v(ckb) gt vh) and (v(xq.b2p) lt vh) and (v(xq.b2n) lt vh)
let wb3 = (time gt 20e-9) and (v(ckb) gt vh) and (v(xq.b3p) lt vh) and (v(xq.b3n) lt vh)

* weigh the reference error in LSB by the windows
let ea0 = wa0*abs(v(xq.xa.refp0) - v(xq.xa.refn0) - ta0)/0.1
let ea1 = wa1*abs(v(xq.xa.refp1) - v(xq.xa.refn1) - ta1)/0.1
let ea2 = wa2*abs(v(xq.xa.refp2) - v(xq.xa.refn2) - ta2)/0.1
let ea3 = wa3*abs(v(xq.xa.refp3) - v(xq.xa.refn3) - ta3)/0.1
let eb0 = wb0*abs(v(xq.xb.refp0) - v(xq.xb.refn0) - tb0)/0.1
let eb1 = wb1*abs(v(xq.xb.refp1) - v(xq.xb.refn1) - tb1)/0.1
let eb2 = wb2*abs(v(xq.xb.refp2) - v(xq.xb.refn2) - tb2)/0.1
let eb3 = wb3*abs(v(xq.xb.refp3) - v(xq.xb.refn3) - tb3)/0.1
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
let error_step1_lsb = vecmax((ea + eb)*((time gt 21e-9)*(time lt 26e-9) + (time gt 46e-9)*(time lt 51e-9)))
let error_step2_lsb = vecmax((ea + eb)*((time gt 31e-9)*(time lt 36e-9) + (time gt 26e-9)*(time lt 31e-9)))
let error_step3_lsb = vecmax((ea + eb)*((time gt 41e-9)*(time lt 46e-9) + (time gt 36e-9)*(time lt 41e-9)))

* time each decision from its sampling edge
let clock = (v(cka) + v(ckb)) gt vh
let d0 = (v(xq.a0p) gt vh) or (v(xq.a0n) gt vh) or (v(xq.b0p) gt vh) or (v(xq.b0n) gt vh)
let d1 = (v(xq.a1p) gt vh) or (v(xq.a1n) gt vh) or (v(xq.b1p) gt vh) or (v(xq.b1n) gt vh)
let d2 = (v(xq.a2p) gt vh) or (v(xq.a2n) gt vh) or (v(xq.b2p) gt vh) or (v(xq.b2n) gt vh)
let d3 = (v(xq.a3p) gt vh) or (v(xq.a3n) gt vh) or (v(xq.b3p) gt vh) or (v(xq.b3n) gt vh)
let decision_ns = 0
let edge = 2e-9
while edge lt 53e-9
  let inside = (time gt edge - 0.2e-9) and (time lt edge + 2.4e-9)
  let sample = vecmin(time + 1 - clock*inside)
  foreach c 0 1 2 3
    let decided = vecmin(time + 1 - d$c*inside)
    let decision_ns = (decision_ns + (decided - sample)*1e9 + abs(decision_ns - (decided - sample)*1e9))/2
  end
  let edge = edge + 5e-9
end

* The select timing allows 0.35 ns of clock generator delay, so a slower
* generator would give the references time the chip does not have.
print edge_delay_ns error_a_lsb error_b_lsb decision_ns
print error_step1_lsb error_step2_lsb error_step3_lsb
if edge_delay_ns le 0.35
  print error_lsb
else
  echo "clock generator slower than the select timing allows"
end
.endc

.end
