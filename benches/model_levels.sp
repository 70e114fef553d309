model_levels: amplitude loop cut at THR, motional arm replaced by a held sinusoidal current

* The model writes setting.inc: the range include, the throttle current into the
* bias block, the two motional current levels, their switch time, the run's end
* and the pin presets. open_levels.spice is the top cell cut at THR, with the
* buffer replaced by its load (benches/model_buffer_load.inc).
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.include setting.inc
.include open_levels.spice
.include $ROOT/benches/macro.inc
Vsup VS 0 {vdd}

* loop cut
* The bias block takes a bench throttle current, and the loop's own throttle drives
* a copy of the THR voltage, so both blocks see their closed-loop levels.
Ithrottle 0 xdut.thr {throttle}
Ecopy copy 0 xdut.thr 0 1
Vloop copy xdut.thr_loop 0

* core current probe
Vcore xdut.icore_out XO 0

* motional current, a cosine so that each level starts on a crest
Bmotional XO port_i I = (lower + (upper-lower)*u(time-tupper)) * cos(2*pi*fm*time)
Vport port_i XI 0
.ic v(xo)={xo0} v(xi)={xi0}

.save v(xi) v(xo) i(vport) i(vloop) v(xdut.xloop.hold) v(xdut.xloop.out)
.save v(xdut.thr) v(xdut.xbias.gate) i(vcore)
.options reltol=1e-3
.control
set filetype=binary
tran $&tstep $&tstop 0 $&tstep
write levels.raw
rusage time
.endc
.end
