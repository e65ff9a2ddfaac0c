* tourdwa DC transfer, shared by the DC decks
* Each deck sets dwa_on, pd_release, pd_res, kick, kick_end, first_step,
* first_level, second_level, and stop_time and max_step as .csparam, and
* includes one form of the pointer logic.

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

* inputs: zero, then first_level and second_level of full scale (0.6 V
* differential), 96 clocks each after the first step
* The zero input comes first, because the DAC bias takes over 100 ns to settle
* after power-down release and any other input overloads the loop until then.
* A deck may hold a small input (kick, per side) until kick_end, to keep the
* comparators off an exact balance while the ladder current is still zero,
* where a deck stopped at ff_hot with 'timestep too small'.
.param first_p={0.4+0.3*first_level} second_p={0.4+0.3*second_level}
.param first_n={0.4-0.3*first_level} second_n={0.4-0.3*second_level}
vinp inp_source 0 pwl(0 {0.4+kick} {kick_end} {0.4+kick} {kick_end+0.05n} 0.40 {first_step} 0.40 {first_step+1n} {first_p} {first_step+480n} {first_p} {first_step+481n} {second_p})
vinn inn_source 0 pwl(0 {0.4-kick} {kick_end} {0.4-kick} {kick_end+0.05n} 0.40 {first_step} 0.40 {first_step+1n} {first_n} {first_step+480n} {first_n} {first_step+481n} {second_n})
rinp inp_source inp 100
rinn inn_source inn 100

* clock, 200 MHz through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* power-down released at pd_release through pd_res, DWA_EN from dwa_on
vpd pd_source 0 pwl(0 {vdd} {pd_release} {vdd} {pd_release+0.05n} 0)
rpd pd_source pd {pd_res}
vdwa dwa_en 0 {vdd*dwa_on}

* code outputs loaded by 10 fF each
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f

.control
set num_threads=1
save v(clk) v(vdd) v(inp) v(inn) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) i(vdd)
tran $&max_step $&stop_time

* supply power over the measured part
let supply_power = -v(vdd) * i(vdd)
let power_end = stop_time - 2n
meas tran average_power avg supply_power from=260n to=$&power_end
let power_mw = average_power * 1e3
print power_mw

* code lines (d, the NOR latches), unit lines (u, q less qb of the retiming
* latches, whose sign steers each DAC unit) and the input at the pins for the
* code measurement
* Full scale is referred to the pins, so the ideal codes come from the pin
* voltage behind the 100 ohm sources.
linearize v(clk) v(inp) v(inn) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let u0 = v(xdut.q0) - v(xdut.qb0)
let u1 = v(xdut.q1) - v(xdut.qb1)
let u2 = v(xdut.q2) - v(xdut.qb2)
let u3 = v(xdut.q3) - v(xdut.qb3)
let clk = v(clk)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata dc_codes.txt clk d0 d1 d2 d3 u0 u1 u2 u3 vin
.endc

