steady_a: range A oscillating on the preset crystal overtone, amplitude loop closed

.param range=0 ca=9 cb=15
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
* corner presets, as in balance_a: the control section picks a column from the
* temperature and the supply. The motional current starts at that corner's balance,
* because from the typical one the slow_hot run was still pulling its frequency
* through 2500 ppm over the measured window (dev run). The pins and the loop start
* at balance_a's means.
.param corner=0
.func pick(typical, hot, cold, fast) {corner == 1 ? hot : corner == 2 ? cold : corner == 3 ? fast : typical}
.param i0={pick(2.12m, 2.551m, 2.248m, 1.743m)}
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/crystal.inc
.include $ROOT/benches/trap.inc
.param ftrap=100e6
.include $ROOT/benches/probes.inc

* codes while oscillating
* After the measured window each bank steps to 15, to 0 and back, CA first, so
* every bit closes and opens on its own pin. CB already sits at 15, so its first
* step is 2 ns long. The stress figures cover the steps, and the swing is
* measured again once both banks are back.
.param ta1=2u ta2=2.2u ta3=2.4u ca1=15 ca2=0 ca3={ca}
.param tb1=2.6u tb2=2.602u tb3=2.8u cb1=15 cb2=0 cb3={cb}

* EN falls while oscillating and returns 0.4 us later, while the resonator
* still rings, so the shut-off and the re-enable count in the stress figures
.param toff=3.2u tlow=0.4u
Vsup VS 0 {vdd}
.param xo0={pick(0.678, 0.608, 0.748, 0.747)} xi0={pick(0.669, 0.570, 0.737, 0.744)}
.param hold0={pick(0.347, 0.385, 0.354, 0.316)} out0={pick(0.679, 0.629, 0.769, 0.683)}
.ic v(xo)={xo0} v(xi)={xi0} v(xdut.xloop.hold)={hold0} v(xdut.xloop.out)={out0}
* Starting guess for the buffer's band-gap. With the nodes above held, Newton
* from zero missed its operating point at one mismatch draw of balance_a (tt).
.nodeset v(xdut.xbuf.vbg)=1.1 v(xdut.xbuf.bg_a)=0.72 v(xdut.xbuf.bg_b)=0.76 v(xdut.xbuf.flat)=0.266
.save v(xi) v(xo) v(outp) v(outn) i(vsup) v(xdut.xloop.hold) v(xdut.xloop.out)

* 200 points a cycle at 100.3 MHz, about 460 cycles
.param tstep=50p
.csparam tmax={tstep}
.csparam supply={vdd}
.control
set filetype=binary
if $temp > 75
  alterparam corner=1
else
  if $temp < -10
    if supply > 2.5
      alterparam corner=3
    else
      alterparam corner=2
    end
  end
end
reset
tran $&tmax 4.6u 0 $&tmax
write run.raw
rusage time
.endc
.end
