margin_a: start-up margin of range A and the fundamental's resistance, crystal motional arms removed

.param range=0 ca=9 cb=15
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.param ftrap=100e6
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/trap.inc
Vsup VS 0 {vdd}

* crystal static capacitance; the motional arms are the port
C0X XI XO 3.5p
Iport XO XI DC 0 AC 1

.control
set filetype=binary
ac dec 400 20e6 500e6
write run.raw v(xi) v(xo)

* trap loss for Q 40 at 33.4 MHz for the fundamental's figure
alter rtrap = 2.4658
ac dec 400 20e6 500e6
write fund.raw v(xi) v(xo)
rusage time
.endc
.end
