reference switch on-resistance

* supplies
vdd vdd 0 {vdd}
vsw vsw 0 {vdd}

* Taps sit 50 mV apart with the top one at 0.42 V, the highest it reaches at any corner.
vtap0 tap0 0 0.27
vtap1 tap1 0 0.32
vtap2 tap2 0 0.37
vtap3 tap3 0 0.42

* one switch block per pointer, select latches transparent
vle le0 0 {vdd}
rle le0 le 100
vhigh high0 0 {vdd}
rhigh high0 high 2k
rlow low 0 2k
xp0 tap0 tap1 tap2 tap3 high low low low le p0r0p p0r0n p0r1p p0r1n p0r2p p0r2n p0r3p p0r3n vsw 0 ref_switch
xp1 tap0 tap1 tap2 tap3 low high low low le p1r0p p1r0n p1r1p p1r1n p1r2p p1r2n p1r3p p1r3n vsw 0 ref_switch
xp2 tap0 tap1 tap2 tap3 low low high low le p2r0p p2r0n p2r1p p2r1n p2r2p p2r2n p2r3p p2r3n vsw 0 ref_switch
xp3 tap0 tap1 tap2 tap3 low low low high le p3r0p p3r0n p3r1p p3r1n p3r2p p3r2n p3r3p p3r3n vsw 0 ref_switch

* Each line takes a test current of -1, 0 and +1 uA from the swept control.
vtest test 0 0
gp0r0p 0 p0r0p test 0 1u
gp0r0n 0 p0r0n test 0 1u
gp0r1p 0 p0r1p test 0 1u
gp0r1n 0 p0r1n test 0 1u
gp0r2p 0 p0r2p test 0 1u
gp0r2n 0 p0r2n test 0 1u
gp0r3p 0 p0r3p test 0 1u
gp0r3n 0 p0r3n test 0 1u
gp1r0p 0 p1r0p test 0 1u
gp1r0n 0 p1r0n test 0 1u
gp1r1p 0 p1r1p test 0 1u
gp1r1n 0 p1r1n test 0 1u
gp1r2p 0 p1r2p test 0 1u
gp1r2n 0 p1r2n test 0 1u
gp1r3p 0 p1r3p test 0 1u
gp1r3n 0 p1r3n test 0 1u
gp2r0p 0 p2r0p test 0 1u
gp2r0n 0 p2r0n test 0 1u
gp2r1p 0 p2r1p test 0 1u
gp2r1n 0 p2r1n test 0 1u
gp2r2p 0 p2r2p test 0 1u
gp2r2n 0 p2r2n test 0 1u
gp2r3p 0 p2r3p test 0 1u
gp2r3n 0 p2r3n test 0 1u
gp3r0p 0 p3r0p test 0 1u
gp3r0n 0 p3r0n test 0 1u
gp3r1p 0 p3r1p test 0 1u
gp3r1n 0 p3r1n test 0 1u
gp3r2p 0 p3r2p test 0 1u
gp3r2n 0 p3r2n test 0 1u
gp3r3p 0 p3r3p test 0 1u
gp3r3n 0 p3r3n test 0 1u

.control
set num_threads=1
dc vtest -1 1 1

* take the worse polarity of every switch
let ron_kohm = 0
let ron_low_kohm = 1e3
foreach p 0 1 2 3
  foreach line r0p r0n r1p r1n r2p r2n r3p r3n
    let node = v(p$p$line)
    let rise = (node[2] - node[1])/1e-6/1e3
    let fall = (node[1] - node[0])/1e-6/1e3
    let worse = (rise + fall + abs(rise - fall))/2
    let better = (rise + fall - abs(rise - fall))/2
    let ron_kohm = (ron_kohm + worse + abs(ron_kohm - worse))/2
    let ron_low_kohm = (ron_low_kohm + better - abs(ron_low_kohm - better))/2
  end
end
print ron_kohm ron_low_kohm
.endc

.end
