kusxo_loop small-signal response from the detector's hold level to the throttle

* A DC current into the detector base lifts the hold level to about the reference, which
* is where the loop settles. The same source carries the AC drive.
.param balance=1.3u

Vdd vdd 0 {vdd}
Iref vdd nref 20u
Xmnref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
Xmnout ibias nref 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

Vxo xo 0 0.75
Xdiode diode thr vdd vdd sg13_hv_pmos w=100u l=1u ng=10 as=21.3p ad=19p ps=122u pd=103.8u
Vsense diode thr 0
Isink thr 0 100u

Xloop vdd 0 xo thr ibias kusxo_loop
Ibalance vdd xloop.base_detector dc {balance} ac 1u

.control
op
let held_mv = (v(xloop.hold) - v(xloop.reference))*1e3
let thr_ua = (100u - i(vsense))*1e6
print held_mv thr_ua
ac dec 20 1k 100meg
let error = v(xloop.hold) - v(xloop.reference)
let ota = v(xloop.out)/error
let throttle = -i(vsense)/error
let ota_mag = abs(ota)
let throttle_mag = abs(throttle)
let ota_gain = ota_mag[0]
let gt_ua_per_mv = throttle_mag[0]*1e3
meas ac ota_pole_hz when ota_mag=$&ota_gain/1.41421 fall=1
meas ac throttle_pole_hz when throttle_mag=$&gt_ua_per_mv*1e-3/1.41421 fall=1
print ota_gain gt_ua_per_mv

* load that the detector puts on XO
alter @ibalance[acmag] = 0
alter @vxo[acmag] = 1
ac lin 1 100meg 100meg
let xo_load_a_ff = -imag(i(vxo))/(2*pi*100e6)*1e15
let xo_load_a_kohm = 1/real(-i(vxo))/1e3
print xo_load_a_ff xo_load_a_kohm
ac lin 1 304meg 304meg
let xo_load_b_ff = -imag(i(vxo))/(2*pi*304e6)*1e15
let xo_load_b_kohm = 1/real(-i(vxo))/1e3
print xo_load_b_ff xo_load_b_kohm
.endc

.end
