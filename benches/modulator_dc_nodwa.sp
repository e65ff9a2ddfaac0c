tourdwa DC transfer on transistors, TI-RDWA off

* pointer held at 0, zero input for 500 ns from PD release
.param dwa_on=0 first_step=520n
.csparam stop_time=1482n
.include $ROOT/benches/dc_body.spice

.end
