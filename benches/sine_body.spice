* tourdwa -3 dBFS sine, shared by the decks with TI-RDWA on and off

.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/pointer_cosim.spice
.include $ROOT/spice/tourdwa.spice

xdut vdd 0 inp inn vref clk pd dwa_en code0 code1 code2 tourdwa

* supply
vdd vdd 0 {vdd}

* reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n

* -3 dBFS sine at bin 7 of 1024, on from 100 ns
* 0.2149 V per side at the sources gives 0.424 V peak differential at the pins
* with R_in of 7.346 kohm (kit model at tt, operating point). The 0.675 deg
* phase holds the inputs 2.5 mV apart until the sine starts, to keep the
* comparators off an exact balance while the ladder current is still zero.
vinp inp_source 0 sin(0.40 0.2149 1.3671875meg 100n 0 0.675)
vinn inn_source 0 sin(0.40 -0.2149 1.3671875meg 100n 0 0.675)
rinp inp_source inp 100
rinn inn_source inn 100

* clock, 200 MHz through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* power-down released early, DWA_EN from the deck's dwa_on
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_source pd 1k
vdwa dwa_en 0 {vdd*dwa_on}

.control
set num_threads=1
save v(clk) v(vdd) v(inp) v(inn) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) i(vdd)
tran 0.1n 5725n

* supply power over the measured part
let supply_power = -v(vdd) * i(vdd)
meas tran average_power avg supply_power from=600n to=5720n
let power_mw = average_power * 1e3
print power_mw

* unit lines and the input at the pins for the code record
linearize v(clk) v(inp) v(inn) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let clk = v(clk)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata sine_units.txt clk d0 d1 d2 d3 vin
.endc
