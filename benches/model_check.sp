model_check: the macro's own closed-loop balance, motional arm replaced by a held sinusoidal current

* The model writes setting.inc: the range include, two motional current levels,
* their switch time and the run's end, and presets for the pins and the loop
* nodes. closed.spice is the top cell as built, or with the buffer replaced by
* its load (benches/model_buffer_load.inc).
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.include setting.inc
.include closed.spice
.include $ROOT/benches/macro.inc
Vsup VS 0 {vdd}

Bmotional XO port_i I = (lower + (upper-lower)*u(time-tupper)) * cos(2*pi*fm*time)
Vport port_i XI 0
.ic v(xo)={xo0} v(xi)={xi0}
.ic v(xdut.xloop.hold)={hold0} v(xdut.xloop.out)={out0}
.ic v(xdut.thr)={thr0} v(xdut.xbias.gate)={gate0}

.save v(xi) v(xo) i(vport) v(xdut.xloop.hold) @n.xdut.xloop.xmpthr.nsg13_hv_pmos[ids]
.options reltol=1e-3
.control
set filetype=binary
tran $&tstep $&tstop 0 $&tstep
write check.raw
rusage time
.endc
.end
