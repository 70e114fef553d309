model_port: resonator port with the amplitude loop cut at THR, against the throttle current

* The model writes setting.inc: the range include and a control section that
* steps the supply and the throttle current and appends each AC run to sweep.raw.
* A smaller core current stands in for the swing's compression of gm, so the run
* whose port resistance is -R1 is the small-signal twin of the balance.
.param ctl0=1 tctl=1n en0=1 ten=1n en_dc=1 throttle=0
.include setting.inc
.include open.spice
.include $ROOT/benches/macro.inc
Vsup VS 0 {vdd}

* loop cut, as in model_levels
Ithrottle 0 xdut.thr {throttle}
Ecopy copy 0 xdut.thr 0 1
Vloop copy xdut.thr_loop 0
Vcore xdut.icore_out XO 0

* current across the resonator port
Iport XO XI DC 0 AC 1
.end
