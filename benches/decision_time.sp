comparator decision time against overdrive

.include $ROOT/spice/channel.spice
.include $ROOT/spice/quantizer.spice

* Comparator 1 of channel A is timed at pointer 0, its threshold being tap 1
* less tap 2. The control section sets centre to that tap threshold and phase
* to 0 or 5 ns, so that channel A samples at 12 ns + phase + 10 ns * n.
.param centre=-50m
.param phase=0

* supplies and reference through 1 kohm and 100 nF
vdd vdd 0 {vdd}
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n

* The quantizer and the clock generator are released from power-down through
* 1 kohm with a 1 ns edge. The bias block and the DAC units run from the start,
* because the DAC's power-down clamps the bias block's mirror lines, which
* take hundreds of ns to recover.
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rpd pd_source pd 1k
vpd_bias pd_bias_source 0 0
rpd_bias pd_bias_source pd_bias 1k

* bias block, with the amplifiers' bias diodes on ib1 and ib2
xbias vref pd_bias ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xota1_pin ib1 ib1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1
xota2_pin ib2 ib2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1

* clock through 50 ohm with 50 ps edges, 50 % points at 2 ns + 5 ns * n
vclk clk_source 0 pulse(0 {vdd} 1.975n 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclock clk pd cka ckb lea leb clk_logic vsw vdd 0 clock_gen
cclk clk_logic 0 5f

xq v2p v2n ilad vcmr cka ckb lea leb pd sel0 sel1 sel2 sel3 d0 db0 d1 db1 d2 db2 d3 db3 vsw 0 quantizer

* Schedule by sampling edge n of channel A. V2 takes each edge's value
* 6.25 ns before it, in the middle of the reset after the previous edge.
* n = 2 to 15: trip search with B setting the latch high (side -1)
* n = 16 to 24: overdrives -0.1 to -50 mV about that trip point
* n = 25: B's pointer changes, untimed
* n = 26 to 39: trip search with B setting the latch low (side +1)
* n = 40 to 48: overdrives +0.1 to +50 mV about that trip point
vside side 0 pwl(0 -1 {phase + 255.725n} -1 {phase + 255.775n} 1)
vtrial trial 0 pwl(0 32m
+ {phase + 35.725n} 32m {phase + 35.775n} 16m
+ {phase + 45.725n} 16m {phase + 45.775n} 8m
+ {phase + 55.725n} 8m {phase + 55.775n} 4m
+ {phase + 65.725n} 4m {phase + 65.775n} 2m
+ {phase + 75.725n} 2m {phase + 75.775n} 1m
+ {phase + 85.725n} 1m {phase + 85.775n} 0.5m
+ {phase + 95.725n} 0.5m {phase + 95.775n} 0.25m
+ {phase + 105.725n} 0.25m {phase + 105.775n} 0.125m
+ {phase + 115.725n} 0.125m {phase + 115.775n} 0.0625m
+ {phase + 125.725n} 0.0625m {phase + 125.775n} 0.03125m
+ {phase + 135.725n} 0.03125m {phase + 135.775n} 0.015625m
+ {phase + 145.725n} 0.015625m {phase + 145.775n} 0.0078125m
+ {phase + 155.725n} 0.0078125m {phase + 155.775n} 0.00390625m
+ {phase + 165.725n} 0.00390625m {phase + 165.775n} 0.001953125m
+ {phase + 255.725n} 0.001953125m {phase + 255.775n} 32m
+ {phase + 275.725n} 32m {phase + 275.775n} 16m
+ {phase + 285.725n} 16m {phase + 285.775n} 8m
+ {phase + 295.725n} 8m {phase + 295.775n} 4m
+ {phase + 305.725n} 4m {phase + 305.775n} 2m
+ {phase + 315.725n} 2m {phase + 315.775n} 1m
+ {phase + 325.725n} 1m {phase + 325.775n} 0.5m
+ {phase + 335.725n} 0.5m {phase + 335.775n} 0.25m
+ {phase + 345.725n} 0.25m {phase + 345.775n} 0.125m
+ {phase + 355.725n} 0.125m {phase + 355.775n} 0.0625m
+ {phase + 365.725n} 0.0625m {phase + 365.775n} 0.03125m
+ {phase + 375.725n} 0.03125m {phase + 375.775n} 0.015625m
+ {phase + 385.725n} 0.015625m {phase + 385.775n} 0.0078125m
+ {phase + 395.725n} 0.0078125m {phase + 395.775n} 0.00390625m
+ {phase + 405.725n} 0.00390625m {phase + 405.775n} 0.001953125m)
vod od 0 pwl(0 0m
+ {phase + 165.725n} 0m {phase + 165.775n} -0.1m
+ {phase + 175.725n} -0.1m {phase + 175.775n} -0.2m
+ {phase + 185.725n} -0.2m {phase + 185.775n} -0.5m
+ {phase + 195.725n} -0.5m {phase + 195.775n} -1m
+ {phase + 205.725n} -1m {phase + 205.775n} -2m
+ {phase + 215.725n} -2m {phase + 215.775n} -5m
+ {phase + 225.725n} -5m {phase + 225.775n} -10m
+ {phase + 235.725n} -10m {phase + 235.775n} -20m
+ {phase + 245.725n} -20m {phase + 245.775n} -50m
+ {phase + 255.725n} -50m {phase + 255.775n} 0m
+ {phase + 405.725n} 0m {phase + 405.775n} 0.1m
+ {phase + 415.725n} 0.1m {phase + 415.775n} 0.2m
+ {phase + 425.725n} 0.2m {phase + 425.775n} 0.5m
+ {phase + 435.725n} 0.5m {phase + 435.775n} 1m
+ {phase + 445.725n} 1m {phase + 445.775n} 2m
+ {phase + 455.725n} 2m {phase + 455.775n} 5m
+ {phase + 465.725n} 5m {phase + 465.775n} 10m
+ {phase + 475.725n} 10m {phase + 475.775n} 20m
+ {phase + 485.725n} 20m {phase + 485.775n} 50m)

* Successive approximation of each trip point over the tap threshold +- 32
* mV, one bit a sampling edge. A strobe 2.2 ns after the clock edge keeps a
* bit when the comparator leans low, read from its outputs while it evaluates.
vstrobe_neg1 strobe_neg1 0 pulse(0 1 {phase + 34.2n} 20p 20p 180p 1)
vstrobe_neg2 strobe_neg2 0 pulse(0 1 {phase + 44.2n} 20p 20p 180p 1)
vstrobe_neg3 strobe_neg3 0 pulse(0 1 {phase + 54.2n} 20p 20p 180p 1)
vstrobe_neg4 strobe_neg4 0 pulse(0 1 {phase + 64.2n} 20p 20p 180p 1)
vstrobe_neg5 strobe_neg5 0 pulse(0 1 {phase + 74.2n} 20p 20p 180p 1)
vstrobe_neg6 strobe_neg6 0 pulse(0 1 {phase + 84.2n} 20p 20p 180p 1)
vstrobe_neg7 strobe_neg7 0 pulse(0 1 {phase + 94.2n} 20p 20p 180p 1)
vstrobe_neg8 strobe_neg8 0 pulse(0 1 {phase + 104.2n} 20p 20p 180p 1)
vstrobe_neg9 strobe_neg9 0 pulse(0 1 {phase + 114.2n} 20p 20p 180p 1)
vstrobe_neg10 strobe_neg10 0 pulse(0 1 {phase + 124.2n} 20p 20p 180p 1)
vstrobe_neg11 strobe_neg11 0 pulse(0 1 {phase + 134.2n} 20p 20p 180p 1)
vstrobe_neg12 strobe_neg12 0 pulse(0 1 {phase + 144.2n} 20p 20p 180p 1)
vstrobe_neg13 strobe_neg13 0 pulse(0 1 {phase + 154.2n} 20p 20p 180p 1)
vstrobe_neg14 strobe_neg14 0 pulse(0 1 {phase + 164.2n} 20p 20p 180p 1)
vstrobe_pos1 strobe_pos1 0 pulse(0 1 {phase + 274.2n} 20p 20p 180p 1)
vstrobe_pos2 strobe_pos2 0 pulse(0 1 {phase + 284.2n} 20p 20p 180p 1)
vstrobe_pos3 strobe_pos3 0 pulse(0 1 {phase + 294.2n} 20p 20p 180p 1)
vstrobe_pos4 strobe_pos4 0 pulse(0 1 {phase + 304.2n} 20p 20p 180p 1)
vstrobe_pos5 strobe_pos5 0 pulse(0 1 {phase + 314.2n} 20p 20p 180p 1)
vstrobe_pos6 strobe_pos6 0 pulse(0 1 {phase + 324.2n} 20p 20p 180p 1)
vstrobe_pos7 strobe_pos7 0 pulse(0 1 {phase + 334.2n} 20p 20p 180p 1)
vstrobe_pos8 strobe_pos8 0 pulse(0 1 {phase + 344.2n} 20p 20p 180p 1)
vstrobe_pos9 strobe_pos9 0 pulse(0 1 {phase + 354.2n} 20p 20p 180p 1)
vstrobe_pos10 strobe_pos10 0 pulse(0 1 {phase + 364.2n} 20p 20p 180p 1)
vstrobe_pos11 strobe_pos11 0 pulse(0 1 {phase + 374.2n} 20p 20p 180p 1)
vstrobe_pos12 strobe_pos12 0 pulse(0 1 {phase + 384.2n} 20p 20p 180p 1)
vstrobe_pos13 strobe_pos13 0 pulse(0 1 {phase + 394.2n} 20p 20p 180p 1)
vstrobe_pos14 strobe_pos14 0 pulse(0 1 {phase + 404.2n} 20p 20p 180p 1)
astrobes
+ [strobe_neg1 strobe_neg2 strobe_neg3 strobe_neg4 strobe_neg5 strobe_neg6
+ strobe_neg7 strobe_neg8 strobe_neg9 strobe_neg10 strobe_neg11 strobe_neg12
+ strobe_neg13 strobe_neg14 strobe_pos1 strobe_pos2 strobe_pos3 strobe_pos4
+ strobe_pos5 strobe_pos6 strobe_pos7 strobe_pos8 strobe_pos9 strobe_pos10
+ strobe_pos11 strobe_pos12 strobe_pos13 strobe_pos14] [clock_neg1
+ clock_neg2 clock_neg3 clock_neg4 clock_neg5 clock_neg6 clock_neg7
+ clock_neg8 clock_neg9 clock_neg10 clock_neg11 clock_neg12 clock_neg13
+ clock_neg14 clock_pos1 clock_pos2 clock_pos3 clock_pos4 clock_pos5
+ clock_pos6 clock_pos7 clock_pos8 clock_pos9 clock_pos10 clock_pos11
+ clock_pos12 clock_pos13 clock_pos14] strobe_reader
blow low 0 v = 0.5 + 0.5*tanh((v(xq.a1n) - v(xq.a1p))/0.1m)
alow [low] [low_logic] decision_reader
asar_neg1 low_logic clock_neg1 NULL NULL bit_neg1 NULL bit
asar_neg2 low_logic clock_neg2 NULL NULL bit_neg2 NULL bit
asar_neg3 low_logic clock_neg3 NULL NULL bit_neg3 NULL bit
asar_neg4 low_logic clock_neg4 NULL NULL bit_neg4 NULL bit
asar_neg5 low_logic clock_neg5 NULL NULL bit_neg5 NULL bit
asar_neg6 low_logic clock_neg6 NULL NULL bit_neg6 NULL bit
asar_neg7 low_logic clock_neg7 NULL NULL bit_neg7 NULL bit
asar_neg8 low_logic clock_neg8 NULL NULL bit_neg8 NULL bit
asar_neg9 low_logic clock_neg9 NULL NULL bit_neg9 NULL bit
asar_neg10 low_logic clock_neg10 NULL NULL bit_neg10 NULL bit
asar_neg11 low_logic clock_neg11 NULL NULL bit_neg11 NULL bit
asar_neg12 low_logic clock_neg12 NULL NULL bit_neg12 NULL bit
asar_neg13 low_logic clock_neg13 NULL NULL bit_neg13 NULL bit
asar_neg14 low_logic clock_neg14 NULL NULL bit_neg14 NULL bit
asar_pos1 low_logic clock_pos1 NULL NULL bit_pos1 NULL bit
asar_pos2 low_logic clock_pos2 NULL NULL bit_pos2 NULL bit
asar_pos3 low_logic clock_pos3 NULL NULL bit_pos3 NULL bit
asar_pos4 low_logic clock_pos4 NULL NULL bit_pos4 NULL bit
asar_pos5 low_logic clock_pos5 NULL NULL bit_pos5 NULL bit
asar_pos6 low_logic clock_pos6 NULL NULL bit_pos6 NULL bit
asar_pos7 low_logic clock_pos7 NULL NULL bit_pos7 NULL bit
asar_pos8 low_logic clock_pos8 NULL NULL bit_pos8 NULL bit
asar_pos9 low_logic clock_pos9 NULL NULL bit_pos9 NULL bit
asar_pos10 low_logic clock_pos10 NULL NULL bit_pos10 NULL bit
asar_pos11 low_logic clock_pos11 NULL NULL bit_pos11 NULL bit
asar_pos12 low_logic clock_pos12 NULL NULL bit_pos12 NULL bit
asar_pos13 low_logic clock_pos13 NULL NULL bit_pos13 NULL bit
asar_pos14 low_logic clock_pos14 NULL NULL bit_pos14 NULL bit
abits_neg
+ [bit_neg1 bit_neg2 bit_neg3 bit_neg4 bit_neg5 bit_neg6 bit_neg7 bit_neg8
+ bit_neg9 bit_neg10 bit_neg11 bit_neg12 bit_neg13 bit_neg14] [level_neg1
+ level_neg2 level_neg3 level_neg4 level_neg5 level_neg6 level_neg7
+ level_neg8 level_neg9 level_neg10 level_neg11 level_neg12 level_neg13
+ level_neg14] level
abits_pos
+ [bit_pos1 bit_pos2 bit_pos3 bit_pos4 bit_pos5 bit_pos6 bit_pos7 bit_pos8
+ bit_pos9 bit_pos10 bit_pos11 bit_pos12 bit_pos13 bit_pos14] [level_pos1
+ level_pos2 level_pos3 level_pos4 level_pos5 level_pos6 level_pos7
+ level_pos8 level_pos9 level_pos10 level_pos11 level_pos12 level_pos13
+ level_pos14] level
bsar_neg sar_neg 0 v =
+ 32m*v(level_neg1) + 16m*v(level_neg2) + 8m*v(level_neg3) +
+ 4m*v(level_neg4) + 2m*v(level_neg5) + 1m*v(level_neg6) +
+ 0.5m*v(level_neg7) + 0.25m*v(level_neg8) + 0.125m*v(level_neg9) +
+ 0.0625m*v(level_neg10) + 0.03125m*v(level_neg11) +
+ 0.015625m*v(level_neg12) + 0.0078125m*v(level_neg13) +
+ 0.00390625m*v(level_neg14)
bsar_pos sar_pos 0 v =
+ 32m*v(level_pos1) + 16m*v(level_pos2) + 8m*v(level_pos3) +
+ 4m*v(level_pos4) + 2m*v(level_pos5) + 1m*v(level_pos6) +
+ 0.5m*v(level_pos7) + 0.25m*v(level_pos8) + 0.125m*v(level_pos9) +
+ 0.0625m*v(level_pos10) + 0.03125m*v(level_pos11) +
+ 0.015625m*v(level_pos12) + 0.0078125m*v(level_pos13) +
+ 0.00390625m*v(level_pos14)
.model strobe_reader adc_bridge(in_low=0.4 in_high=0.6 rise_delay=10p fall_delay=10p)
.model decision_reader adc_bridge(in_low=0.49 in_high=0.51 rise_delay=10p fall_delay=10p)
.model bit d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

* V2 about the ladder centre through OTA2's closed-loop output impedance
* The network is fitted to an AC run of OTA2 in its own network at ss_hot
* (within 30 % from 10 MHz to 20 GHz): 45 ohm, then 85 nH with 160 ohm, and
* 0.95 pF at the output. The common mode follows the ladder centre through
* 100 ns, as OTA2's common-mode loop does not follow the comparators' kicks.
ecopy vcmr_copy 0 vcmr 0 1
rcm vcmr_copy cm_slow 1k
ccm cm_slow 0 100p
ecm cm 0 cm_slow 0 1
bv2 vd 0 v = {centre} - 32m + (v(side) > 0 ? v(sar_pos) : v(sar_neg)) + v(trial) + v(od)
ev2p v2p_source cm vd 0 0.5
ev2n v2n_source cm vd 0 -0.5
rv2p v2p_source v2p_series 45
rv2n v2n_source v2n_series 45
lv2p v2p_series v2p 85n
lv2n v2n_series v2n 85n
rlv2p v2p_series v2p 160
rlv2n v2n_series v2n 160
cv2p v2p 0 0.95p
cv2n v2n 0 0.95p
cwv2p v2p 0 30f
cwv2n v2n 0 30f

* Channel A keeps pointer 0 and channel B takes pointer 1 (side -1) or 3
* (side +1), so that B sets each NOR latch against the decision that A makes
* next. The lines carry B's pointer from A's sampling edge until 0.5 ns after
* B's select latch closes.
aclocks [cka leb] [cka_logic leb_logic] clock_reader
aside [side] [above] side_reader
abelow above below inverter
achannel_b [cka_logic leb_logic] channel_b channel_b_window
anext0 channel_b next0 inverter
anext1 [channel_b below] next1 gate
anext3 [channel_b above] next3 gate
adrive [next0 next1 next3] [s0 s1 s3] drive
.model clock_reader adc_bridge(in_low={vdd/2 - 10m} in_high={vdd/2 + 10m} rise_delay=10p fall_delay=10p)
.model side_reader adc_bridge(in_low=-0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model channel_b_window d_or(rise_delay=10p fall_delay=500p)
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model gate d_and(rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* standard-cell drive of the select lines
rsel0 s0 sel0 2k
rsel1 s1 sel1 2k
rsel2 sel2 0 2k
rsel3 s3 sel3 2k

* OTA2's common-mode input device on the ladder centre, drain and source at
* VDD, for its gate load
xcmfb_pin vdd vcmr vdd vdd sg13_lv_pmos w=40u l=0.25u ng=4 m=1

* DAC units into OTA1's virtual ground, held at 0.40 V through 100 ohm and
* C1's 1.42 pF, with the top level's wire loads
xdac0 d0 db0 vgn vgp pbias nbias pcas ncas pd_bias vdd 0 dac_unit
xdac1 d1 db1 vgn vgp pbias nbias pcas ncas pd_bias vdd 0 dac_unit
xdac2 d2 db2 vgn vgp pbias nbias pcas ncas pd_bias vdd 0 dac_unit
xdac3 d3 db3 vgn vgp pbias nbias pcas ncas pd_bias vdd 0 dac_unit
vvg vg 0 0.4
rvgp vg vgp 100
rvgn vg vgn 100
cvgp vgp 0 1.42p
cvgn vgn 0 1.42p
cwgp vgp 0 40f
cwgn vgn 0 40f

* C_eld into OTA2's virtual ground
xce0p g2 d0 cap_cmim w=2.47u l=2.47u m=1
xce0n g2 db0 cap_cmim w=2.47u l=2.47u m=1
xce1p g2 d1 cap_cmim w=2.47u l=2.47u m=1
xce1n g2 db1 cap_cmim w=2.47u l=2.47u m=1
xce2p g2 d2 cap_cmim w=2.47u l=2.47u m=1
xce2n g2 db2 cap_cmim w=2.47u l=2.47u m=1
xce3p g2 d3 cap_cmim w=2.47u l=2.47u m=1
xce3n g2 db3 cap_cmim w=2.47u l=2.47u m=1
vg2 g2 0 0.4

* wire loads and the logic's input pins, as at the top level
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

.save vdd vsw clk cka od sar_neg sar_pos d1 db1 v(xq.a1p) v(xq.a1n) v(xq.tap1) v(xq.tap2)

.control
set num_threads=1

* read comparator 1's tap threshold at pointer 0
op
let tap_threshold = v(xq.tap1) - v(xq.tap2)
if (tap_threshold gt -0.01) or (tap_threshold lt -0.2)
  echo "error: tap 1 sits $&tap_threshold V from tap 2"
  quit 1
end
set tap_threshold = "$&tap_threshold"

* Find which clock edges channel A takes. The clock generator's first
* channel clock follows the clock edge at 12 ns or a later one.
tran 10p 24n
let half = v(vsw)[length(v(vsw)) - 1]/2
let first = 0
meas tran first when v(cka)=$&half rise=1 td=10e-9
let edges = floor((first - 12e-9)/5e-9)
let late = first - 12e-9 - 5e-9*edges
if (first lt 12e-9) or (late gt 1.5e-9)
  echo "error: channel A first samples at $&first s"
  quit 1
end
let phase = 5e-9*(edges - 2*floor(edges/2))
set phase = "$&phase"

* search both trip points and sweep the overdrives in one run
alterparam centre = $tap_threshold
alterparam phase = $phase
reset
let finish = 497.5e-9 + $phase
tran 10p $&finish

* Each trip point is the search's last value and half its last step. A search
* that kept every bit or none ran into the end of its range.
let last = length(v(sar_neg)) - 1
let step = 64e-3/16384
let trip_neg = $tap_threshold - 32e-3 + v(sar_neg)[last] + step/2
let trip_pos = $tap_threshold - 32e-3 + v(sar_pos)[last] + step/2
let trip_neg_offset_uv = 1e6*(trip_neg - $tap_threshold)
let trip_pos_offset_uv = 1e6*(trip_pos - $tap_threshold)
print trip_neg_offset_uv trip_pos_offset_uv
let ends = (v(sar_neg)[last] lt step/2) or (v(sar_neg)[last] gt 64e-3 - 1.5*step)
let ends = ends or (v(sar_pos)[last] lt step/2) or (v(sar_pos)[last] gt 64e-3 - 1.5*step)
if ends
  echo "error: a trip point lies more than 32 mV from the tap threshold"
  quit 1
end
let tap_threshold_mv = 1e3*$tap_threshold
let trip_neg_mv = 1e3*trip_neg
let trip_pos_mv = 1e3*trip_pos
let trip_shift_uv = 1e6*(trip_pos - trip_neg)
print tap_threshold_mv trip_neg_mv trip_pos_mv trip_shift_uv

* columns for the timing script
let supply = v(vdd)
let switched = v(vsw)
let clock = v(clk)
let sample = v(cka)
let overdrive = v(od)
let outp = v(xq.a1p)
let outn = v(xq.a1n)
let d = v(d1)
let db = v(db1)
set wr_singlescale
set wr_vecnames
wrdata decision_time.txt supply switched clock sample overdrive outp outn d db
.endc

.end
