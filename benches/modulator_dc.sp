tourdwa DC transfer on transistors

* TI-RDWA on, zero input until 580 ns
.param dwa_on=1 first_step=580n
.csparam stop_time=1542n
.include $ROOT/benches/dc_body.spice

.end
