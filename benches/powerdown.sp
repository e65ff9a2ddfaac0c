tourdwa power-down current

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

* inputs at the common mode
vinp inp_source 0 0.40
vinn inn_source 0 0.40
rinp inp_source inp 100
rinn inn_source inn 100

* clock stopped low, power-down held high
vclk clk_source 0 0
rclk clk_source clk 50
vpd pd_source 0 {vdd}
rpd pd_source pd 1k
vdwa dwa_en 0 {vdd}

.control
set num_threads=1
save i(vdd) @n.xdut.xclock.xmh.nsg13_hv_pmos[ids] @r.xdut.xlogic.rsel0[i] @r.xdut.xlogic.rsel1[i] @r.xdut.xlogic.rsel2[i] @r.xdut.xlogic.rsel3[i]
tran 1n 400n

* supply current split at the header
meas tran supply avg i(vdd) from=300n to=400n
meas tran header avg @n.xdut.xclock.xmh.nsg13_hv_pmos[ids] from=300n to=400n

* Add what the logic's select outputs deliver through their drive resistors,
* because a bridge output is an ideal source that i(vdd) does not see.
meas tran sel0 avg @r.xdut.xlogic.rsel0[i] from=300n to=400n
meas tran sel1 avg @r.xdut.xlogic.rsel1[i] from=300n to=400n
meas tran sel2 avg @r.xdut.xlogic.rsel2[i] from=300n to=400n
meas tran sel3 avg @r.xdut.xlogic.rsel3[i] from=300n to=400n
let supply_ua = -supply * 1e6
let switched_ua = abs(header) * 1e6
let direct_ua = supply_ua - switched_ua
let logic_ua = 1e6*(abs(sel0) + abs(sel1) + abs(sel2) + abs(sel3))
let idd_ua = supply_ua + logic_ua
print idd_ua supply_ua switched_ua direct_ua logic_ua
.endc

.end
