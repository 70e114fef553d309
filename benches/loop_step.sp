kusxo_loop alone, XO amplitude stepped 0, 0.1, 0.2 and 0.3 V peak

* range_b=1 selects the SAW frequency
.param range_b=0
.param freq={range_b ? 304e6 : 100e6}
.param ibias=20u sink={range_b ? 150u : 100u}
.param tstep={1/(100*freq)}

Vdd vdd 0 {vdd}

* IBIAS from a hv NMOS mirror
Iref vdd nref {ibias}
Xmnref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
Xmnout ibias nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* XO through 100 ohm, amplitude held 1.5, 1, 3 and 1.5 us
Vamp amplitude 0 pwl(0 0 1.5u 0 1.52u 0.1 2.5u 0.1 2.52u 0.2 5.5u 0.2 5.52u 0.3 7u 0.3)
Bxo source 0 v=0.75 + v(amplitude)*sin(6.283185307*freq*time)
Rxo source xo 100

* core mirror input: diode and sink, Vsense reads I_in - I_thr
Xdiode diode thr vdd vdd sg13_hv_pmos w=100u l=1u ng=10 as=21.3p ad=19p ps=122u pd=103.8u
Vsense diode thr 0
Isink thr 0 {sink}

Xloop vdd 0 xo thr ibias kusxo_loop

.tran {tstep} 7u 0 {tstep}

.meas tran thr_0_ua avg par('(sink - i(Vsense))*1e6') from=1.3u to=1.5u
.meas tran thr_100_ua avg par('(sink - i(Vsense))*1e6') from=2.3u to=2.5u
.meas tran thr_200_ua avg par('(sink - i(Vsense))*1e6') from=5.3u to=5.5u
.meas tran thr_300_ua avg par('(sink - i(Vsense))*1e6') from=6.8u to=7u
.meas tran held_0_mv avg par('(v(xloop.hold) - v(xloop.reference))*1e3') from=1.3u to=1.5u
.meas tran held_100_mv avg par('(v(xloop.hold) - v(xloop.reference))*1e3') from=2.3u to=2.5u
.meas tran held_200_mv avg par('(v(xloop.hold) - v(xloop.reference))*1e3') from=5.3u to=5.5u
.meas tran held_300_mv avg par('(v(xloop.hold) - v(xloop.reference))*1e3') from=6.8u to=7u
.meas tran out_200_v avg v(xloop.out) from=5.3u to=5.5u
.meas tran cascode_v avg v(xloop.cascode) from=1.3u to=1.5u
.meas tran emitter_v avg v(xloop.reference) from=1.3u to=1.5u
.meas tran ibias_pin_v avg v(ibias) from=1.3u to=1.5u
.meas tran vbc_200_v max par('v(xloop.base_detector) - v(xloop.collector_detector)') from=5u to=5.5u
.meas tran vbc_300_v max par('v(xloop.base_detector) - v(xloop.collector_detector)') from=6.5u to=7u
.meas tran vce_detector_max_v max par('v(xloop.collector_detector) - v(xloop.hold)') from=0 to=7u
.meas tran vce_reference_max_v max par('v(xloop.collector_reference) - v(xloop.reference)') from=0 to=7u

.end
