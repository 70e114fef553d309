balance_b: range B closed-loop balance, SAW motional arm replaced by a held sinusoidal current

.param range=1 ca=5 cb=6
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.include $ROOT/cells/kusxo.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/board.inc
.include $ROOT/benches/probes.inc
Vsup VS 0 {vdd}
C0S XI XO 4p

* corner presets
* The columns are tt, slow_hot, slow_cold and fast_cold. The control section picks
* one from the temperature and the supply and reloads the deck, which keeps the
* mismatch draw. i0 is the balance, and the pins and the loop start at their means
* at the lower level, so the loop is close to settled from the first cycle. Both
* come from the reference runs that hold each level for 3 us (extracted core).
.param corner=0
.func pick(typical, hot, cold, fast) {corner == 1 ? hot : corner == 2 ? cold : corner == 3 ? fast : typical}
.param i0={pick(7.318m, 8.086m, 7.340m, 6.50m)}
.param xo0={pick(0.756, 0.859, 0.832, 0.763)} xi0={pick(0.701, 0.630, 0.773, 0.751)}
.param hold0={pick(0.366, 0.396, 0.367, 0.339)} out0={pick(0.728, 0.659, 0.806, 0.741)}
.param mirror0={pick(1.639, 1.392, 1.284, 1.919)}
.ic v(xo)={xo0} v(xi)={xi0}
.ic v(xdut.xloop.hold)={hold0} v(xdut.xloop.out)={out0}
.ic v(xdut.thr)={mirror0} v(xdut.xbias.gate)={mirror0}
* Starting guess for the buffer's band-gap. With the nodes above held, Newton
* from zero missed its operating point at one mismatch draw of balance_a (tt).
.nodeset v(xdut.xbuf.vbg)=1.1 v(xdut.xbuf.bg_a)=0.72 v(xdut.xbuf.bg_b)=0.76 v(xdut.xbuf.flat)=0.266

* motional current at the SAW's series resonance, 8% under i0 and then 25% over
* Some mismatch draws see the port resistance flatten above i0, so 4% either side
* missed 3 of 10 balances (tt, dev run); these bracketed all 10.
* The levels are held 0.5 us and 2 us, because the bias RC leaves a slow tail
* after the step.
* The drive is a cosine and the step falls on a crest. A sine switched on at zero
* leaves the port capacitance charged by one amplitude, and the crest detector then
* starves the core for microseconds.
.param fm=305.28e6 lower={0.92*i0} upper={1.25*i0} tupper={ceil(0.5u*fm)/fm}
Bmotional XO port_i I = (lower + (upper-lower)*u(time-tupper)) * cos(2*pi*fm*time)
Vport port_i XI 0
.save v(xi) v(xo) i(vport) @n.xdut.xloop.xmpthr.nsg13_hv_pmos[ids]
.save v(xdut.xloop.hold) v(xdut.xloop.out) v(xdut.thr) v(xdut.xbias.gate)

* Looser reltol keeps the run short. Against reltol=1e-4 at half the step it moved
* the balance by 0.2% and the VCE by 0.7% (tt and fast_cold, dev runs).
* gmin 1e-10 (80 pA at 0.8 V, under 0.1% of the band-gap's smallest device
* current) let the operating points of two tt mismatch draws solve (dev).
.options reltol=1e-3 gmin=1e-10

* 50 points a cycle, and 80 at fast_cold. There the core's Q1 stopped the run with
* "timestep too small" at 50 points in an earlier deck, and with the band-gap buffer
* at 62, 70 and 75 points (52.4, 46.8 and 43.7 ps, dev). The step control takes
* nearly that many there anyway.
.param maxstep={pick(65.5p, 65.5p, 65.5p, 40.9p)}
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
tran $&tmax 2.5u 0 $&tmax
write run.raw
rusage time
.endc
.end
