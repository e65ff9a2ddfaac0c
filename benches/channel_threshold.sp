comparator thresholds and decision time of the drawn channel

* supplies
vdd vdd 0 {vdd}
vsw vsw 0 {vdd}
vpd pd0 0 0
rpd pd0 pd 1k

* A bench of one drawn block takes no undrawn neighbour, so the ladder is its
* string of sixteen rppd units at their ss_hot value of 100 ohm (schematic
* threshold run: taps at 0.18, 0.22, 0.26 and 0.30 V), fed with 200 uA through
* the bias mirror's 50 fF.
ilad vdd iin 200u
clad iin 0 50f
r1 n1 0 100
r2 n2 n1 100
r3 n3 n2 100
r4 n4 n3 100
r5 n5 n4 100
r6 n6 n5 100
r7 n7 n6 100
r8 n8 n7 100
r9 tap0 n8 100
r10 n10 tap0 100
r11 tap1 n10 100
r12 vcmr tap1 100
r13 tap2 vcmr 100
r14 n14 tap2 100
r15 tap3 n14 100
r16 iin tap3 100
ecm cm 0 vcmr 0 1

* Four sweeps of 33 clocks, one comparator each: the inner thresholds T1 and
* T2 at pointer 0 (comparators 1 and 2), then at pointer 2 (comparators 3 and
* 0). The first clock of a sweep lets the lines settle, then V2 steps by
* 0.5 mV a clock through 16 mV around the threshold, moving in the middle of
* reset. Clock c is sampled by the edge at 3 ns + 5 ns * c.
.func count(t) {max(floor((t - 1.75n)/5n), 0)}
.func sweep(t) {floor(count(t)/33)}
.func step(t) {max(count(t) - 33*sweep(t) - 1, 0)}
bstep vd 0 v = (sweep(time) - 2*floor(sweep(time)/2) < 0.5 ? -40m : 40m) - 7.75m + 0.5m*step(time)
ev2p v2ps cm vd 0 0.5
ev2n v2ns cm vd 0 -0.5
rv2p v2ps v2p 1k
rv2n v2ns v2n 1k

* OTA2's output stage and C2 hold V2 with about 500 fF a side.
cv2p v2p 0 500f
cv2n v2n 0 500f

* clock, latch transparent, pointer 0 and then 2 from the middle of the reset
* before the third sweep
vclk clk0 0 pulse(0 {vdd} 2.975n 50p 50p 2.45n 5n)
rclk clk0 clk 100
vle le0 0 {vdd}
rle le0 le 100
vsel0 s0 0 pwl(0 {vdd} 331.725n {vdd} 331.775n 0)
vsel2 s2 0 pwl(0 0 331.725n 0 331.775n {vdd})
rsel0 s0 sel0 2k
rsel1 sel1 0 2k
rsel2 s2 sel2 2k
rsel3 sel3 0 2k

* A near-balanced decision stopped this deck with 'timestep too small' at
* reltol 1e-3, with the quiet PD node named. It runs through at 5e-4.
.options reltol=5e-4

xch v2p v2n tap0 tap1 tap2 tap3 sel0 sel1 sel2 sel3 clk le pd outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 vsw 0 channel

* Estimated loads of the routing outside the channel, 20 fF on each tap.
* The extracted channel carries its own reference lines.
cw0 tap0 0 20f
cw1 tap1 0 20f
cw2 tap2 0 20f
cw3 tap3 0 20f

* SR latch inputs
cloadp0 outp0 0 8f
cloadn0 outn0 0 8f
cloadp1 outp1 0 8f
cloadn1 outn1 0 8f
cloadp2 outp2 0 8f
cloadn2 outn2 0 8f
cloadp3 outp3 0 8f
cloadn3 outn3 0 8f

.save vsw clk tap1 tap2 outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3
.control
set num_threads=1
tran 5n 665n

* sample each decision 2 ns after its edge
linearize vsw tap1 tap2 outp0 outp1 outp2 outp3

* take the static thresholds from the operating point
let vh = v(vsw)[0]/2
let inner = v(tap1)[0] - v(tap2)[0]
set vh = $&vh

* Count the low decisions in each sweep's 32 steps. Sweep s reads comparator
* s + 1 mod 4, around T1 for even s and T2 for odd s.
let threshold_error_pct = 0
let offset_mv = 0
let inrange = 1
let timed = 1
let lows = vector(4)
foreach s 0 1 2 3
  let k = $s + 1 - 4*floor(($s + 1)/4)
  set k = $&k
  let sign = 1 - 2*($s - 2*floor($s/2))
  let th = sign*inner
  let start = 5e-9*(33*$s + 1) + 2.5e-9
  let inside = (time gt start) and (time lt start + 160e-9)
  let low = mean(inside*(v(outp$k) lt vh))*length(time)
  let trip = -sign*40e-3 - 8e-3 + 0.5e-3*low
  let error = abs(trip - th)
  let offset_mv = (offset_mv + error*1e3 + abs(offset_mv - error*1e3))/2
  let pct = 100*error/abs(th)
  let threshold_error_pct = (threshold_error_pct + pct + abs(threshold_error_pct - pct))/2
  if (low lt 0.5) or (low gt 31.5)
    let inrange = 0
  end
  if (low lt 10.5) or (low gt 21.5)
    let timed = 0
  end
  let trip_mv = trip*1e3
  let th_mv = th*1e3
  echo "sweep $s comparator $k threshold $&th_mv mV trip $&trip_mv mV"
  let lows[$s] = low
end
set lows = ( $&lows )
set threshold_error_pct = $&threshold_error_pct
set offset_mv = $&offset_mv
set inrange = $&inrange
set timed = $&timed

* The decision limit keeps the reference error in budget at ss_hot. After a
* decision the NOR latch (up to 0.5 ns), the logic (1.5 ns) and the select
* latch and drivers (0.3 ns) move the select lines, and the references then
* need about 1.1 ns to settle before the next sampling edge. The decision is
* read from the clock pin to the latch input at half supply.
* Time the steps 5.25 mV above and below each trip point, the nearest to
* 5 mV, on the raw run. The wrong output never crosses in time.
setplot tran1
let decision_ns = 0
if $timed eq 0
  echo "a trip point lies too far out to time its decisions"
  let decision_ns = 99
end
foreach s 0 1 2 3
  if $timed eq 0
    break
  end
  let k = $s + 1 - 4*floor(($s + 1)/4)
  set k = $&k
  let i = $s + 1
  set i = $&i
  foreach side 1 -1
    let clock = 33*$s + 1 + $lows[$i] + 10.5*$side - 0.5
    let before = 5e-9*clock + 2e-9
    let tedge = 0
    let tout = 0
    meas tran tedge when v(clk)=$vh rise=1 td=$&before
    if $side gt 0
      meas tran tout when v(outp$k)=$vh rise=1 td=$&before
    else
      meas tran tout when v(outn$k)=$vh rise=1 td=$&before
    end
    let decision = (tout - tedge)*1e9
    if (tout le tedge) or (tedge le before)
      let decision = 99
    end
    let decision_ns = (decision_ns + decision + abs(decision_ns - decision))/2
  end
end

* An out-of-range trip leaves its figures unprinted, so the rows fail.
if $inrange eq 1
  echo "threshold_error_pct = $threshold_error_pct"
  echo "offset_mv = $offset_mv"
else
  echo "a trip point lies outside its 16 mV sweep"
end
if $timed eq 1
  echo "decision_ns = $&decision_ns"
end
.endc

.end
