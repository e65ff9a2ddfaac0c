tourdwa -3 dBFS sine on transistors, TI-RDWA off

.param dwa_on=0
.include $ROOT/benches/sine_body.spice

.end
