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

* corner presets
* The columns are tt, slow_hot, slow_cold and fast_cold. The control section picks
* one from the temperature and the supply and reloads the deck, which keeps the
* mismatch draw. i0 is the balance, and the pins and the loop start at their means
* at the lower level, so the loop is close to settled from the first cycle. Both
* come from the reference runs that hold each level for 4 us (extracted core).
.param corner=0
.func pick(typical, hot, cold, fast) {corner == 1 ? hot : corner == 2 ? cold : corner == 3 ? fast : typical}
.param i0={pick(2.107m, 2.551m, 2.248m, 1.743m)}
.param xo0={pick(0.678, 0.608, 0.748, 0.747)} xi0={pick(0.669, 0.570, 0.737, 0.744)}
.param hold0={pick(0.347, 0.385, 0.354, 0.316)} out0={pick(0.679, 0.629, 0.769, 0.683)}
.param mirror0={pick(1.800, 1.600, 1.424, 2.045)}
.ic v(xo)={xo0} v(xi)={xi0}
.ic v(xdut.xloop.hold)={hold0} v(xdut.xloop.out)={out0}
.ic v(xdut.thr)={mirror0} v(xdut.xbias.gate)={mirror0}
* Starting guess for the buffer's band-gap. With the nodes above held, Newton
* from zero missed its operating point at one mismatch draw of balance_a (tt).
.nodeset v(xdut.xbuf.vbg)=1.1 v(xdut.xbuf.bg_a)=0.72 v(xdut.xbuf.bg_b)=0.76 v(xdut.xbuf.flat)=0.266

* motional current at the overtone's series resonance, 12% under i0 and then 15% over
* Narrower levels missed the balance of some mismatch draws (5 of 10 at 4%, 1 of 10
* at 10%, tt, dev runs); these bracketed all 10.
* The loop rings for about 2 us after the start and after the step, so each level is
* held 3 us.
* The drive is a cosine and the step falls on a crest. A sine switched on at zero
* leaves the port capacitance charged by one amplitude, and the crest detector then
* starves the core for microseconds.
.param fm=100.256e6 lower={0.88*i0} upper={1.15*i0} tupper={ceil(3u*fm)/fm}
Bmotional XO port_i I = (lower + (upper-lower)*u(time-tupper)) * cos(2*pi*fm*time)
Vport port_i XI 0
.save v(xi) v(xo) i(vport) @n.xdut.xloop.xmpthr.nsg13_hv_pmos[ids]
.save v(xdut.xloop.hold) v(xdut.xloop.out) v(xdut.thr) v(xdut.xbias.gate)

* Looser reltol keeps the run short. Against reltol=1e-4 at half the step it moved
* the balance by 0.6% and the VCE by 0.3% (tt and fast_cold, dev runs).
* gmin 1e-10 (80 pA at 0.8 V, under 0.1% of the band-gap's smallest device
* current) let the operating points of two tt mismatch draws solve (dev).
.options reltol=1e-3 gmin=1e-10

* 50 points a cycle, and 100 at fast_cold, where the buffer's output pair stopped
* the run at 50
.param maxstep={pick(199.5p, 199.5p, 199.5p, 100p)}
.csparam supply={vdd}
.csparam tmax={maxstep}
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
tran $&tmax 6u 0 $&tmax
write run.raw
rusage time
.endc
.end
