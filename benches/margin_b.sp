margin_b: start-up margin of range B, SAW motional arm removed

.param range=1 ca=5 cb=6
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
Vsup VS 0 {vdd}

* SAW static capacitance; the motional arm is the port
C0S XI XO 4p
Iport XO XI DC 0 AC 1

.control
set filetype=binary
ac dec 400 50e6 1e9
write run.raw v(xi) v(xo)
rusage time
.endc
.end
