balance_b: range B closed-loop balance, SAW motional arm replaced by a held sinusoidal current

.param range=1 ca=2 cb=2
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/probes.inc
Vsup VS 0 {vdd}
C0S XI XO 4p

* motional current at the SAW's series resonance, 2 us at each of three amplitudes
* The levels bracket the balance, found at 5.71 mA (balance_b, tt sample 1, CI run of 186bc70).
.param fm=305.28e6 i1=3.5m i2=5m i3=7m
Bmotional XO port_i I = (i1 + (i2-i1)*u(time-2u) + (i3-i2)*u(time-4u)) * sin(2*pi*fm*time)
Vport port_i XI 0
.save v(xi) v(xo) i(vport) @n.xdut.xloop.xmpthr.nsg13_hv_pmos[ids]

* Looser reltol halves the CPU time here. Against reltol=1e-4 it moved balance_b's
* balance by 0.2% and its VCE by 0.2 mV (tt sample 1, dev runs).
.options reltol=1e-3

.control
set filetype=binary
* at least 50 points a cycle, enough for the power balance and the crest VCE
tran 65.5p 6u 0 65.5p
write run.raw
rusage time
.endc
.end
