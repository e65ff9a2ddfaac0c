tourdwa start-up from power-down

.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/pointer_cosim.spice
.include $ROOT/spice/tourdwa.spice

xdut vdd 0 inp inn vref clk pd dwa_en code0 code1 code2 tourdwa

* supply and reference
vdd vdd 0 {vdd}
vref_source vref_source 0 0.3
rref vref_source vref 1k
cref vref 0 100n

* zero input at the common mode
vinp inp_source 0 0.40
vinn inn_source 0 0.40
rinp inp_source inp 100
rinn inn_source inn 100

* clock, 200 MHz through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* power-down released at 20 ns, DWA on
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_source pd 1k
vdwa dwa_en 0 {vdd}

.control
set num_threads=1
save v(clk) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
save @n.xdut.xbias.xm20.nsg13_lv_nmos[ids] @n.xdut.xbias.xm21.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xm24.nsg13_lv_pmos[ids]
save @n.xdut.xdac0.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac0.xm4.nsg13_lv_nmos[ids]
tran 0.1n 860n

* bias currents 0.5 us after release against their final values
let ota1_bias = abs(@n.xdut.xbias.xm20.nsg13_lv_nmos[ids])
let ota2_bias = abs(@n.xdut.xbias.xm21.nsg13_lv_nmos[ids])
let ladder_bias = abs(@n.xdut.xbias.xm24.nsg13_lv_pmos[ids])
let dac_source = abs(@n.xdut.xdac0.xm1.nsg13_lv_pmos[ids])
let dac_sink = abs(@n.xdut.xdac0.xm4.nsg13_lv_nmos[ids])
let worst = 0
foreach current ota1_bias ota2_bias ladder_bias dac_source dac_sink
  meas tran early avg $current from=515n to=525n
  meas tran final avg $current from=760n to=860n
  let error = abs(early / final - 1) * 100
  echo "$current error $&error %"
  if error > worst
    let worst = error
  end
end
let bias_error_pct = worst
print bias_error_pct

* unit lines for the end-code count
linearize v(clk) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata dc_codes.txt clk d0 d1 d2 d3
.endc

.end
