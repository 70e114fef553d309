Divider operating point with known node voltages
* a = 2.5 V, b = 1.5 V, c = 0.5 V
Va a 0 2.5
R1 a b 1k
R2 b c 1k
R3 c 0 500
.control
op
set filetype=binary
write divider_op.raw v(a) v(b) v(c)
.endc
.end
