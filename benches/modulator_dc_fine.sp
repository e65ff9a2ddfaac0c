tourdwa DC transfer on transistors at a fine time step, TI-RDWA on

* Zero input for 500 ns from PD release, then +0.5 of full scale for 96 clocks.
* The 10 ps step resolves the comparators' decision times, which set the
* edges of the code lines. The co-simulated pointer cannot roll a rejected
* time step back and stops at this step, so the deck takes the pointer RTL
* synthesised onto the kit's cells.
.param pd_release=20n pd_res=1k kick=2.5m kick_end=80n
.param dwa_on=1 first_step=520n first_level=0.5 second_level=0.5
.csparam stop_time=1006n
.csparam max_step=10p
.include $ROOT/build/logic/pointer_cells.spice
.include $ROOT/benches/dc_body.spice

.end
