supply_step_b: range B oscillating on the preset SAW, VDD stepped 2.25 to 2.75 V and back

.param range=1 ca=5 cb=6
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
* presets as in steady_b
.param i0=7.32m
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/saw.inc
.include $ROOT/benches/probes.inc

* supply step
* The step levels are fixed, so the corner's own vdd is not used here. The post
* scripts measure from tup = 0.5 us and must follow it if it moves.
.param vlow=2.25 vhigh=2.75 trise=10n
.param tup=0.5u thigh=0.7u tlow=0.5u
.param tdown={tup+trise+thigh} tend={tdown+trise+tlow}
Vsup VS 0 DC {vlow} PWL(0 {vlow} {tup} {vlow} {tup+trise} {vhigh} {tdown} {vhigh} {tdown+trise} {vlow})
.ic v(xo)=0.756 v(xi)=0.701 v(xdut.xloop.hold)=0.366 v(xdut.xloop.out)=0.728
* Starting guess for the buffer's band-gap. With the nodes above held, Newton
* from zero missed its operating point at one mismatch draw of balance_a (tt).
.nodeset v(xdut.xbuf.vbg)=1.1 v(xdut.xbuf.bg_a)=0.72 v(xdut.xbuf.bg_b)=0.76 v(xdut.xbuf.flat)=0.266
.save v(xi) v(xo) v(vdd) i(vsup) v(xdut.xloop.hold) v(xdut.xloop.out)

* 100 points a cycle at 305.3 MHz; twice as many moved VCE by 10 mV at most
.param tstep=32.8p
.tran {tstep} {tend} 0 {tstep}
.control
set filetype=binary
run
write run.raw
rusage time
.endc
.end
