steady_b: range B oscillating on the preset SAW, amplitude loop closed

.param range=1 ca=2 cb=2
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
* motional current preset near its settled value (design value, see the steady_b note in the datasheet)
.param i0=3.5m
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/saw.inc
.include $ROOT/benches/probes.inc
Vsup VS 0 {vdd}
.save v(xi) v(xo) v(outp) v(outn) i(vsup)

* 200 points a cycle at 305.3 MHz, about 300 cycles
.control
set filetype=binary
tran 16.4p 1u 0 16.4p
write run.raw
.endc
.end
