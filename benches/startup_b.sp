startup_b: range B power-up with EN low, then enable, SAW reduced to its static capacitance

.param range=1 ca=5 cb=6
.param ctl0=0 tctl=10u en0=0 ten=12u en_dc=0
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/probes.inc
C0S XI XO 4p

* 10 us supply ramp; the DC value is the standby state at full supply with EN low
Vsup VS 0 DC {vdd} PWL(0 0 10u {vdd})
.save v(xi) v(xo) i(vsup) @q.xdut.xcore.xq1.qnpn13g2[ic]

.control
set filetype=binary
op
write standby.raw
tran 5n 24u
write run.raw
rusage time
.endc
.end
