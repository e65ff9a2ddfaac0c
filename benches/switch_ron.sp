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
rpd pd 0 1k

* Each select pin has its own 2 kohm drive, as from one standard cell.
vhigh high 0 {vdd}
rs00 high s00 2k
rs01 0 s01 2k
rs02 0 s02 2k
rs03 0 s03 2k
xp0 tap0 tap1 tap2 tap3 s00 s01 s02 s03 le pd p0r0p p0r0n p0r1p p0r1n p0r2p p0r2n p0r3p p0r3n vsw 0 ref_switch
rs10 0 s10 2k
rs11 high s11 2k
rs12 0 s12 2k
rs13 0 s13 2k
xp1 tap0 tap1 tap2 tap3 s10 s11 s12 s13 le pd p1r0p p1r0n p1r1p p1r1n p1r2p p1r2n p1r3p p1r3n vsw 0 ref_switch
rs20 0 s20 2k
rs21 0 s21 2k
rs22 high s22 2k
rs23 0 s23 2k
xp2 tap0 tap1 tap2 tap3 s20 s21 s22 s23 le pd p2r0p p2r0n p2r1p p2r1n p2r2p p2r2n p2r3p p2r3n vsw 0 ref_switch
rs30 0 s30 2k
rs31 0 s31 2k
rs32 0 s32 2k
rs33 high s33 2k
xp3 tap0 tap1 tap2 tap3 s30 s31 s32 s33 le pd p3r0p p3r0n p3r1p p3r1n p3r2p p3r2n p3r3p p3r3n vsw 0 ref_switch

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

* check that each line sits on its own tap, not on a mix of two
let tap_error_mv = 0
foreach p 0 1 2 3
  foreach k 0 1 2 3
    let tapp = 0.27 + 0.05*(($k - $p + 4) - 4*floor(($k - $p + 4)/4))
    let tapn = 0.27 + 0.05*((3 - $k + $p) - 4*floor((3 - $k + $p)/4))
    let linep = v(p{$p}r{$k}p)
    let linen = v(p{$p}r{$k}n)
    let errp = abs(linep[1] - tapp)*1e3
    let errn = abs(linen[1] - tapn)*1e3
    let tap_error_mv = (tap_error_mv + errp + abs(tap_error_mv - errp))/2
    let tap_error_mv = (tap_error_mv + errn + abs(tap_error_mv - errn))/2
  end
end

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
* A line on the wrong tap leaves the figure unprinted, so the row fails.
if tap_error_mv lt 1
  print ron_kohm ron_low_kohm
else
  echo "a reference line sits off its tap"
end
print tap_error_mv
.endc

.end
