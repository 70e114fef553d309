RC network with a known impedance between p and m
* Z(p, m) = 1 kohm (600 + 400 through ground) in parallel with 1.5915494 pF (pole at 100 MHz)
Iz m p AC 1
Ra p 0 600
Rb m 0 400
C1 p m 1.5915494p
.control
set filetype=binary
set appendwrite
op
write rc.raw
ac dec 20 1meg 10g
write rc.raw
set filetype=ascii
write rc_ascii.raw
.endc
.end
