noise_a: range A noise at the enabled DC point, referred to a current across the crystal port

* ngspice has no periodic noise analysis, so this small-signal run stands in for
* the oscillating circuit. kusxo.jitter turns the port current density into the
* jitter estimate.

.param range=0 ca=9 cb=15
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.param ftrap=100e6
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/trap.inc
Vsup VS 0 {vdd}

* crystal static capacitance; the motional arm is the port
C0X XI XO 3.5p
Iport XO XI DC 0 AC 1

* ngspice stops a .noise run under KLU, so Sparse is selected here rather than
* left to the build's default. kusxo.jitter checks the solver in the log.
.options sparse

.control
set filetype=binary
op
print v(xi) v(xo) v(outp) v(outn) i(vsup)

* f0 = 100.256 MHz, 50 kHz steps out to 20 MHz on either side; the last
* argument keeps every device's contribution
noise v(outp,outn) iport lin 801 80.256e6 120.256e6 1
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

* totals over the sweep for each device, read back by kusxo.jitter
setplot noise2
print all
rusage time
.endc
.end
