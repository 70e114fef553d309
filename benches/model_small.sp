model_small: amplitude loop cut at THR and at the OTA's detector input, DC and AC at the balance

* The model writes setting.inc with the balance's throttle current and hold level,
* a nodeset for the pins, and startup = 1 where the start-up margin is wanted.
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1
.param ac_gate=0 ac_hold=0 ac_throttle=0 ac_port=0
.include setting.inc
.include open.spice
.include $ROOT/benches/macro.inc
Vsup VS 0 {vdd}

* loop cuts
* The OTA's detector-side gate is driven at the hold level of the balance, and the
* bias block takes the balance's throttle current, so the operating point is the
* oscillating one apart from the swing itself.
Ithrottle 0 xdut.thr DC {throttle} AC {ac_throttle}
Ecopy copy 0 xdut.thr 0 1
Vloop copy xdut.thr_loop 0

* core current probe
Vcore xdut.icore_out XO 0
Vgate xdut.xloop.hold_gate 0 DC {hold} AC {ac_gate}

* probes: current into the hold node, current across the resonator port
Ihold 0 xdut.xloop.hold DC 0 AC {ac_hold}
Iport XO XI DC 0 AC {ac_port}

* gmin 1e-10 (80 pA at 0.8 V) let the start-up operating point solve at 2.75 V
* and 125 C on the slow process, where the core's Q1 stopped it. There a 1 TOhm
* shunt on every node kept Q1's thermal node from turning NaN, which had failed
* one transfer point or another at random, and it moved the loop's current by
* 0.002%. Those options, and the nodeset for XO and XI, come in setting.inc, because
* the model tries the settings of its SOLVER_LADDER in turn.

.csparam flow={0.999*fm}
.csparam fhigh={1.001*fm}
.control
set filetype=binary

* part 0 runs every analysis below and part 6 its operating points alone;
* parts 1 to 5 run one each, with the gate at the level that setting.inc gives,
* for the model's retries of a failed run
if part = 0 | part = 6
* throttle current against the hold level
* An operating point at the hold level, then the gate stepped down and up with
* alter. After a reset the points below the hold level failed in the core's Q1
* at 2.75 V and 125 C on the slow process, and a DC sweep there failed its last point.
  op
  write pins.raw v(xo) v(xi)
  write transfer.raw i(vloop) v(xdut.xloop.hold_gate)
  set appendwrite
  alter vgate dc = $&hold_2
  op
  write transfer.raw i(vloop) v(xdut.xloop.hold_gate)
  alter vgate dc = $&hold_1
  op
  write transfer.raw i(vloop) v(xdut.xloop.hold_gate)
  alter vgate dc = $&hold_4
  op
  write transfer.raw i(vloop) v(xdut.xloop.hold_gate)
  alter vgate dc = $&hold_5
  op
  write transfer.raw i(vloop) v(xdut.xloop.hold_gate)
  unset appendwrite
end
if part = 0

* loop blocks, one source at a time
  alterparam ac_gate=1
  reset
  ac dec 20 10 100e6
  write gate.raw i(vloop)
  alterparam ac_gate=0
  alterparam ac_hold=1
  reset
  ac dec 20 10 100e6
  write hold.raw v(xdut.xloop.hold)
  alterparam ac_hold=0
  alterparam ac_throttle=1
  reset
  ac dec 20 10 100e6
  write mirror.raw i(vcore) v(xi)

* small-signal start-up, throttle off, at the corner only
  if startup > 0
    alterparam ac_throttle=0
    alterparam ac_port=1
    alterparam throttle=0
    reset
    ac lin 3 $&flow $&fhigh
    write startup.raw v(xi) v(xo)
  end
end

* one operating point
if part = 1
  op
  write pins.raw v(xo) v(xi)
  write transfer.raw i(vloop) v(xdut.xloop.hold_gate)
end

* one loop block
if part = 2
  alterparam ac_gate=1
  reset
  ac dec 20 10 100e6
  write gate.raw i(vloop)
end
if part = 3
  alterparam ac_hold=1
  reset
  ac dec 20 10 100e6
  write hold.raw v(xdut.xloop.hold)
end
if part = 4
  alterparam ac_throttle=1
  reset
  ac dec 20 10 100e6
  write mirror.raw i(vcore) v(xi)
end

* start-up
if part = 5
  alterparam ac_port=1
  alterparam throttle=0
  reset
  ac lin 3 $&flow $&fhigh
  write startup.raw v(xi) v(xo)
end
rusage time
.endc
.end
