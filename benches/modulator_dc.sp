tourdwa DC transfer on transistors

* TI-RDWA on, zero input until 580 ns, then -0.5 and +0.5 of full scale
.param pd_release=20n pd_res=1k kick=2.5m kick_end=80n
.param dwa_on=1 first_step=580n first_level=-0.5 second_level=0.5
.csparam stop_time=1546n
.csparam max_step=0.1n
.include $ROOT/spice/pointer_cosim.spice
.include $ROOT/benches/dc_body.spice

.end
