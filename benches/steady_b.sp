steady_b: range B oscillating on the preset SAW, amplitude loop closed

.param range=1 ca=5 cb=6
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
* corner presets, as in balance_b: the control section picks a column from the
* temperature and the supply. The motional current starts at that corner's balance,
* and the pins and the loop at balance_b's means.
.param corner=0
.func pick(typical, hot, cold, fast) {corner == 1 ? hot : corner == 2 ? cold : corner == 3 ? fast : typical}
.param i0={pick(7.32m, 8.086m, 7.340m, 6.50m)}
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/saw.inc
.include $ROOT/benches/probes.inc

* codes while oscillating
* After the measured window each bank steps to 15, to 0 and back, CA first, so
* every bit closes and opens on its own pin. The stress figures cover the steps,
* and the swing is measured again once both banks are back.
.param ta1=1u ta2=1.15u ta3=1.3u ca1=15 ca2=0 ca3={ca}
.param tb1=1.45u tb2=1.6u tb3=1.75u cb1=15 cb2=0 cb3={cb}

* EN falls while oscillating and returns 0.4 us later, while the resonator
* still rings, so the shut-off and the re-enable count in the stress figures
.param toff=2.05u tlow=0.4u
Vsup VS 0 {vdd}
.param xo0={pick(0.756, 0.859, 0.832, 0.763)} xi0={pick(0.701, 0.630, 0.773, 0.751)}
.param hold0={pick(0.366, 0.396, 0.367, 0.339)} out0={pick(0.728, 0.659, 0.806, 0.741)}
.ic v(xo)={xo0} v(xi)={xi0} v(xdut.xloop.hold)={hold0} v(xdut.xloop.out)={out0}
* Starting guess for the buffer's band-gap. With the nodes above held, Newton
* from zero missed its operating point at one mismatch draw of balance_a (tt).
.nodeset v(xdut.xbuf.vbg)=1.1 v(xdut.xbuf.bg_a)=0.72 v(xdut.xbuf.bg_b)=0.76 v(xdut.xbuf.flat)=0.266
.save v(xi) v(xo) v(outp) v(outn) i(vsup) v(xdut.xloop.hold) v(xdut.xloop.out)

* 200 points a cycle at 305.3 MHz, about 1050 cycles
.param tstep=16.4p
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
tran $&tmax 3.45u 0 $&tmax
write run.raw
rusage time
.endc
.end
