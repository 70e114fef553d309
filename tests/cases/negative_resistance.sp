Known negative resistance between p and m
* -250 ohm (1 kohm and a -200 ohm VCCS) in parallel with 6.3661977 pF,
* so Re(Z) = -125 ohm at 100 MHz and -224.9 ohm at 33.4 MHz
Iz m p AC 1
R1 p m 1k
G1 p m p m -5m
C1 p m 6.3661977p
Rm m 0 1k
.control
set filetype=binary
ac dec 50 10meg 1g
write negative.raw
.endc
.end
