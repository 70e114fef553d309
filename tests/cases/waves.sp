Waveforms with known measures
* a: 30 % pulse about half, s1 and s2: 0.8 V and 0.5 V peak-to-peak sines at 100.01 MHz,
* rc: 20 ns step response from 10 ns, i(vdd): (2.5 - v(a)) / 1 kohm drawn from vdd
Va a 0 PULSE(0 1 0 0.1n 0.1n 2.9n 10n)
Vhalf half 0 0.5
Vs1 s1 0 SIN(0.6 0.4 100.01meg)
Vs2 s2 0 SIN(0.5 0.25 100.01meg)
Vstep step 0 PULSE(0 1 10n 0.1n 0.1n 1 2)
Rstep step rc 1k
Crc rc 0 20p
Eneg neg 0 rc 0 -1
Vdd vdd 0 2.5
Rdd vdd a 1k
.control
set filetype=binary
tran 0.05n 200n 0 0.05n
write waves.raw
set filetype=ascii
write waves_ascii.raw
.endc
.end
