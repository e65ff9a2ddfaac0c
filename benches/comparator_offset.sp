comparator offset against a zero threshold

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias block and ladder, reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd 0 bias
xladder ilad tap0 tap1 tap2 tap3 vcmr 0 ladder
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* Step the input by 1 mV a clock from -40 mV, moving in the middle of reset
* Step n is sampled by the edge at 3 ns + 5 ns * n.
bstep vd 0 v = {-40m + 1m*max(floor((time - 1.75n)/5n), 0)}
ev2p v2ps vcmr vd 0 0.5
ev2n v2ns vcmr vd 0 -0.5
rv2p v2ps v2p 1k
rv2n v2ns v2n 1k
cv2p v2p 0 500f
cv2n v2n 0 500f

* Both reference inputs on the ladder centre
rrefp vcmr refp 2.6k
rrefn vcmr refn 2.6k
crefp refp 0 60f
crefn refn 0 60f

* clock through 100 ohm with 50 ps edges
vclk clk0 0 pulse(0 {vdd} 2.975n 50p 50p 2.45n 5n)
rclk clk0 clk 100

xcomparator v2p v2n refp refn clk outp outn vdd 0 strongarm
cloadp outp 0 8f
cloadn outn 0 8f

.save vd outp vdd
.control
set num_threads=1
tran 5n 405n

* count the low decisions, read 2 ns after each edge
linearize vd outp vdd
let vh = v(vdd)[0]/2
let inside = (time gt 2.5e-9) and (time lt 402.5e-9)
let low = mean(inside*(v(outp) lt vh))*length(time)
let offset_mv = -40 + low - 0.5

* A trip outside the search range leaves the figure unprinted, so the row fails.
if (low lt 0.5) or (low gt 79.5)
  echo "the trip point lies outside the 80 mV search range"
else
  print offset_mv
end
.endc

.end
