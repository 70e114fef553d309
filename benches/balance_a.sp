balance_a: range A closed-loop balance, crystal overtone arm replaced by a held sinusoidal current

.param range=0 ca=9 cb=15
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/trap.inc
.param ftrap=100e6
.include $ROOT/benches/probes.inc
Vsup VS 0 {vdd}
C0X XI XO 3.5p

* motional current at the overtone's series resonance, 2 us at each of three amplitudes
* The levels bracket the balance, found at 1.75 mA (balance_a, tt sample 1, CI run of 186bc70).
.param fm=100.256e6 i1=0.8m i2=1.3m i3=2.0m
Bmotional XO port_i I = (i1 + (i2-i1)*u(time-2u) + (i3-i2)*u(time-4u)) * sin(2*pi*fm*time)
Vport port_i XI 0
.save v(xi) v(xo) i(vport) @n.xdut.xloop.xmpthr.nsg13_hv_pmos[ids]

* Looser reltol halves the CPU time here. Against reltol=1e-4 it moved balance_b's
* balance by 0.2% and its VCE by 0.2 mV (tt sample 1, dev runs).
.options reltol=1e-3

.control
set filetype=binary
* at least 50 points a cycle, enough for the power balance and the crest VCE
tran 199.5p 6u 0 199.5p
write run.raw
rusage time
.endc
.end
