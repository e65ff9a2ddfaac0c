tourdwa -3 dBFS sine on transistors, TI-RDWA on

.param dwa_on=1
.include $ROOT/benches/sine_body.spice

.end
