kusxo_loop closed around a core stand-in driven by a current sinusoid

* range_b=1 selects the SAW range (304 MHz, 150 uA mirror input)
.param range_b=0
.param freq={range_b ? 304e6 : 100e6}
.param sink={range_b ? 150u : 48u}
.param excite={range_b ? 1.5m : 0.5m}
.param tstep={1/(100*freq)}

Vdd vdd 0 {vdd}
Iref vdd nref 20u
Xmnref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
Xmnout ibias nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* core mirror input and its 25x copy into the stand-in
Xdiode diode thr vdd vdd sg13_hv_pmos w=100u l=1u ng=10 as=21.3p ad=19p ps=122u pd=103.8u
Vsense diode thr 0
Isink thr 0 {sink}
Xmirror xo thr vdd vdd sg13_hv_pmos w=2500u l=1u ng=250 as=478p ad=475p ps=2616u pd=2595u

* stand-in core
Xcore xo xi 0 0 npn13G2 Nx=10
Rf xo xi 20k
Cxo xo 0 10p
Cxi xi 0 10p

* drive on at 1 us, 40% stronger at 3 us
Vdrive drive 0 pwl(0 0 1u 0 1.02u 1 3u 1 3.02u 1.4 5u 1.4)
Bdrive 0 xi i=excite*v(drive)*sin(6.283185307*freq*time)

Xloop vdd 0 xo thr ibias kusxo_loop
Bthr throttle_raw 0 v=(sink - i(Vsense))*1e6

* XO couples into THR through the mirror's Cgd, so the reading is filtered (two 10 ns poles)
Rfilter1 throttle_raw throttle_mid 1k
Cfilter1 throttle_mid 0 10p
Rfilter2 throttle_mid throttle_ua 1k
Cfilter2 throttle_ua 0 10p

.tran {tstep} 5u 0 {tstep}

.control
run
meas tran thr_first_ua avg v(throttle_ua) from=2.8u to=3u
meas tran thr_second_ua avg v(throttle_ua) from=4.8u to=5u
meas tran xo_high_first max v(xo) from=2.9u to=3u
meas tran xo_low_first min v(xo) from=2.9u to=3u
meas tran xo_high_second max v(xo) from=4.9u to=5u
meas tran xo_low_second min v(xo) from=4.9u to=5u
meas tran xo_high_open max v(xo) from=1.05u to=1.1u
meas tran xo_low_open min v(xo) from=1.05u to=1.1u
let xo_first_v = (xo_high_first - xo_low_first)/2
let xo_second_v = (xo_high_second - xo_low_second)/2
let xo_open_v = (xo_high_open - xo_low_open)/2

* settling: last time the throttle current leaves a band of 5% of its final value
let band_first = 0.05*thr_first_ua
let band_second = 0.05*thr_second_ua
let outside_first = abs(v(throttle_ua) - thr_first_ua) gt band_first
let outside_second = abs(v(throttle_ua) - thr_second_ua) gt band_second
meas tran leave_first when outside_first=0.5 fall=last from=1u to=3u
meas tran leave_second when outside_second=0.5 fall=last from=3u to=5u
let settle_first_us = (leave_first - 1u)*1e6
let settle_second_us = (leave_second - 3u)*1e6

print thr_first_ua thr_second_ua xo_open_v xo_first_v xo_second_v settle_first_us settle_second_us
.endc

.end
