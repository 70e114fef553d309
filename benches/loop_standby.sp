kusxo_loop supply ramp with EN low, then enable with no swing

.param sink=100u

* supply ramps in 10 us, IBIAS stays at zero until 15 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref vdd nref pwl(0 0 15u 0 15.1u 20u)
Xmnref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
Xmnout ibias nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

Vxo source 0 0.75
Rxo source xo 100

* the sink follows the ramp so that THR sits at its working level throughout
Xdiode diode thr vdd vdd sg13_hv_pmos w=100u l=1u ng=10 as=21.3p ad=19p ps=122u pd=103.8u
Vsense diode thr 0
Isink thr 0 pwl(0 0 10u {sink})

Xloop vdd 0 xo thr ibias kusxo_loop

.tran 10n 20u 0 10n

.meas tran cascode_standby_v avg v(xloop.cascode) from=14u to=15u
.meas tran cascode_max_v max v(xloop.cascode) from=0 to=20u
.meas tran thr_standby_ua avg par('(sink - i(Vsense))*1e6') from=14u to=15u
.meas tran out_standby_v avg v(xloop.out) from=14u to=15u
.meas tran thr_enabled_ua avg par('(sink - i(Vsense))*1e6') from=19u to=20u
.meas tran cascode_enabled_v avg v(xloop.cascode) from=19u to=20u
.meas tran vce_detector_max_v max par('v(xloop.collector_detector) - v(xloop.hold)') from=0 to=20u
.meas tran vce_reference_max_v max par('v(xloop.collector_reference) - v(xloop.reference)') from=0 to=20u
.meas tran collector_standby_v avg v(xloop.collector_detector) from=14u to=15u

.end
