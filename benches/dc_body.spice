* tourdwa DC transfer, shared by the decks with TI-RDWA on and off

.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/tourdwa.spice

xdut vdd 0 inp inn vref clk pd dwa_en code0 code1 code2 tourdwa

* supply
vdd vdd 0 {vdd}

* reference through its bench filter
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n

* inputs, 0, -0.5 and +0.5 of full scale, 96 clocks each after the first step
* The zero input comes first, because the DAC bias takes over 100 ns to settle
* after power-down release and any other input overloads the loop until then.
* A 5 mV input until 80 ns keeps the comparators off an exact balance while
* the ladder current is still zero, where the deck stopped at ff_hot with
* 'timestep too small'.
vinp inp_source 0 pwl(0 0.4025 80n 0.4025 80.05n 0.40 {first_step} 0.40 {first_step+1n} 0.25 {first_step+480n} 0.25 {first_step+481n} 0.55)
vinn inn_source 0 pwl(0 0.3975 80n 0.3975 80.05n 0.40 {first_step} 0.40 {first_step+1n} 0.55 {first_step+480n} 0.55 {first_step+481n} 0.25)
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
tran 0.1n $&stop_time

* supply power over the measured part
let supply_power = -v(vdd) * i(vdd)
let power_end = stop_time - 2n
meas tran average_power avg supply_power from=260n to=$&power_end
let power_mw = average_power * 1e3
print power_mw

* unit lines and the input at the pins for the code measurement
* Full scale is referred to the pins, so the ideal codes come from the pin
* voltage behind the 100 ohm sources.
linearize v(clk) v(inp) v(inn) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let clk = v(clk)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata dc_codes.txt clk d0 d1 d2 d3 vin
.endc

