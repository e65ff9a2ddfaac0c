rppd ladder taps and their source resistance

* The bias block's mirror feeds iin with an output resistance of megohms, so
* the taps are read with iin open, which is the worst case for their source
* resistance.
xladder iin tap0 tap1 tap2 tap3 vcmr 0 ladder
vdd vdd 0 {vdd}

* a test current into the top and into each tap in turn
itop 0 iin dc 0
itest0 0 tap0 dc 0
itest1 0 tap1 dc 0
itest2 0 tap2 dc 0
itest3 0 tap3 dc 0

.control
set num_threads=1

* tap spans for 100 uA into the top
alter @itop[dc] = 100e-6
op
let span_ratio = (v(tap3) - v(tap0))/(v(tap2) - v(tap1))
let unit_ohm = (v(tap2) - v(vcmr))/100e-6
print span_ratio unit_ohm
alter @itop[dc] = 0

* step 1 uA into each tap in turn
foreach k 0 1 2 3
  alter @itest$k[dc] = 1e-6
  op
  let kohm = v(tap$k)/1e-6/1e3
  set tap$k = "$&kohm"
  alter @itest$k[dc] = 0
end
let tap0_kohm = $tap0
let tap1_kohm = $tap1
let tap2_kohm = $tap2
let tap3_kohm = $tap3
let inner = (tap1_kohm + tap2_kohm + abs(tap1_kohm - tap2_kohm))/2
let outer = (tap0_kohm + tap3_kohm + abs(tap0_kohm - tap3_kohm))/2
let source_kohm = (inner + outer + abs(inner - outer))/2

* A tap that did not move means the step never reached it.
let smallest = (tap0_kohm + tap1_kohm - abs(tap0_kohm - tap1_kohm))/2
let smallest = (smallest + tap2_kohm - abs(smallest - tap2_kohm))/2
let smallest = (smallest + tap3_kohm - abs(smallest - tap3_kohm))/2
if smallest le 0.1
  echo "error: a tap moved by less than 0.1 mV for 1 uA"
  quit 1
end
print tap0_kohm tap1_kohm tap2_kohm tap3_kohm source_kohm
.endc

.end
