comparator thresholds of the drawn channel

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

* Step V2 by 1 mV a clock through 40 mV around each static threshold, moving
* in the middle of reset. Step n is sampled by the edge at 3 ns + 5 ns * n.
.func count(t) {max(floor((t - 1.75n)/5n), 0)}
.func window(t) {floor(count(t)/40)}
bstep vd 0 v = (window(time) < 0.5 ? -0.12 : window(time) < 1.5 ? -0.04 : window(time) < 2.5 ? 0.04 : 0.12)
+ - 19.5m + 1m*(count(time) - 40*window(time))
ev2p v2ps cm vd 0 0.5
ev2n v2ns cm vd 0 -0.5
rv2p v2ps v2p 1k
rv2n v2ns v2n 1k

* OTA2's output stage and C2 hold V2 with about 500 fF a side.
cv2p v2p 0 500f
cv2n v2n 0 500f

* clock and pointer 0, latch transparent
vclk clk0 0 pulse(0 {vdd} 2.975n 50p 50p 2.45n 5n)
rclk clk0 clk 100
vle le0 0 {vdd}
rle le0 le 100
vhigh high0 0 {vdd}
rhigh high0 high 2k
rlow low 0 2k

xch v2p v2n tap0 tap1 tap2 tap3 high low low low clk le pd outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 vsw 0 channel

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

.save vsw vd tap0 tap1 tap2 tap3 outp0 outp1 outp2 outp3
.control
set num_threads=1
tran 5n 805n

* sample each decision 2 ns after its edge
linearize vsw vd tap0 tap1 tap2 tap3 outp0 outp1 outp2 outp3

* take the static thresholds from the operating point
let vh = v(vsw)[0]/2
let th0 = v(tap0)[0] - v(tap3)[0]
let th1 = v(tap1)[0] - v(tap2)[0]
let th2 = -th1
let th3 = -th0

* count the low decisions in each comparator's own 40 steps
let threshold_error_pct = 0
let offset_mv = 0
let inrange = 1
foreach k 0 1 2 3
  let start = (200*$k + 2.5)*1e-9
  let inside = (time gt start) and (time lt start + 200e-9)
  let low = mean(inside*(v(outp$k) lt vh))*length(time)
  let trip = th$k - 20e-3 + 1e-3*low
  let error = abs(trip - th$k)
  let offset_mv = (offset_mv + error*1e3 + abs(offset_mv - error*1e3))/2
  let pct = 100*error/abs(th$k)
  let threshold_error_pct = (threshold_error_pct + pct + abs(threshold_error_pct - pct))/2
  if (low lt 0.5) or (low gt 39.5)
    let inrange = 0
  end
  let trip$k = trip
end

* An out-of-range trip leaves the figures unprinted, so the row fails.
if inrange eq 1
  print threshold_error_pct offset_mv
else
  echo "a trip point lies outside its 40 mV search range"
end
print trip0 trip1 trip2 trip3 th0 th1
.endc

.end
