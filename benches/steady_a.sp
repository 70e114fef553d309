steady_a: range A oscillating on the preset crystal overtone, amplitude loop closed

.param range=0 ca=9 cb=15
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
* motional current preset near its settled value (design value, see the steady_a note in the datasheet)
.param i0=2.0m
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/crystal.inc
.include $ROOT/benches/trap.inc
.param ftrap=100e6
.include $ROOT/benches/probes.inc
Vsup VS 0 {vdd}
.save v(xi) v(xo) v(outp) v(outn) i(vsup)

* 200 points a cycle at 100.3 MHz, about 200 cycles
.control
set filetype=binary
tran 50p 2u 0 50p
write run.raw
.endc
.end
