model_check: the transistors' own closed-loop balance, motional arm replaced by a held sinusoidal current

* The model writes setting.inc: the range include, two motional current levels
* either side of its balance, their switch time and the run's end, and presets
* for the pins and the loop nodes at its balance.
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.include setting.inc
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
Vsup VS 0 {vdd}

Bmotional XO port_i I = (lower + (upper-lower)*u(time-tupper)) * cos(2*pi*fm*time)
Vport port_i XI 0
.ic v(xo)={xo0} v(xi)={xi0}
.ic v(xdut.xloop.hold)={hold0} v(xdut.xloop.out)={out0}
.ic v(xdut.thr)={thr0} v(xdut.xbias.gate)={gate0}
* Starting guess for the buffer's band-gap. With the nodes above held, Newton
* from zero missed its operating point at one mismatch draw of balance_a (tt).
.nodeset v(xdut.xbuf.vbg)=1.1 v(xdut.xbuf.bg_a)=0.72 v(xdut.xbuf.bg_b)=0.76 v(xdut.xbuf.flat)=0.266

.save v(xi) v(xo) i(vport) v(xdut.xloop.hold) @n.xdut.xloop.xmpthr.nsg13_hv_pmos[ids]
.options reltol=1e-3
.control
set filetype=binary
tran $&tstep $&tstop 0 $&tstep
write check.raw
rusage time
.endc
.end
