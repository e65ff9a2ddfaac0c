comparator thresholds on the ladder

.include $ROOT/spice/channel.spice

* supplies
vdd vdd 0 {vdd}
vsw vsw 0 {vdd}

* Bias block and ladder, reference through its bench filter
vpd pd0 0 0
rpd pd0 pd 1k
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 iin pbias nbias pcas ncas vcm1 vdd 0 bias
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xladder iin tap0 tap1 tap2 tap3 vcmr 0 ladder

* Hold each tap's operating point on a slow RC, so that the steps follow the
* ladder's scale at each corner but not its kickback.
rhold0 tap0 hold0 100meg
chold0 hold0 0 1
rhold1 tap1 hold1 100meg
chold1 hold1 0 1
rhold2 tap2 hold2 100meg
chold2 hold2 0 1
rhold3 tap3 hold3 100meg
chold3 hold3 0 1

* Step V2 by 1 mV a clock through 24 mV around each static threshold, moving
* in the middle of reset. Step n is sampled by the edge at 3 ns + 5 ns * n.
.func count(t) {max(floor((t - 1.75n)/5n), 0)}
.func window(t) {floor(count(t)/24)}
bstep vd 0 v = (window(time) < 0.5 ? v(hold0) - v(hold3) : window(time) < 1.5 ? v(hold1) - v(hold2)
+ : window(time) < 2.5 ? v(hold2) - v(hold1) : v(hold3) - v(hold0))
+ - 11.5m + 1m*(count(time) - 24*window(time))
ecm cm 0 vcmr 0 1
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

* A comparator deciding within a fraction of a millivolt stopped this deck
* with 'timestep too small' at reltol 1e-3 (ff_hot_low), with a quiet PD node
* named. It runs through at 5e-4.
.options reltol=5e-4

xch v2p v2n tap0 tap1 tap2 tap3 high low low low clk le pd outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 vsw 0 channel

* estimated wiring from the ladder to the channel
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
tran 5n 485n

* sample each decision 2 ns after its edge
linearize vsw vd tap0 tap1 tap2 tap3 outp0 outp1 outp2 outp3

* take the static thresholds from the operating point
let vh = v(vsw)[0]/2
let th0 = v(tap0)[0] - v(tap3)[0]
let th1 = v(tap1)[0] - v(tap2)[0]
let th2 = -th1
let th3 = -th0

* count the low decisions in each comparator's own 24 steps
let threshold_error_pct = 0
let offset_mv = 0
let inrange = 1
foreach k 0 1 2 3
  let start = (120*$k + 2.5)*1e-9
  let inside = (time gt start) and (time lt start + 120e-9)
  let low = mean(inside*(v(outp$k) lt vh))*length(time)
  let trip = th$k - 12e-3 + 1e-3*low
  let error = abs(trip - th$k)
  let offset_mv = (offset_mv + error*1e3 + abs(offset_mv - error*1e3))/2
  let pct = 100*error/abs(th$k)
  let threshold_error_pct = (threshold_error_pct + pct + abs(threshold_error_pct - pct))/2
  if (low lt 0.5) or (low gt 23.5)
    let inrange = 0
  end
  let trip$k = trip
end

* An out-of-range trip leaves the figures unprinted, so the row fails.
if inrange eq 1
  print threshold_error_pct offset_mv
else
  echo "a trip point lies outside its 24 mV search range"
end
print trip0 trip1 trip2 trip3 th0 th1
.endc

.end
