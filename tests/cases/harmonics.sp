Waveforms with known harmonics
* h = 0.7 + 0.2 sin(wt) + 0.05 sin(2wt + 30) + 0.02 sin(3wt - 60) at 50 MHz,
* r = sin(wt + 90), so against r the phases of h are -90, -150 and 30 degrees (-330 wrapped)
Vh1 h1 0 SIN(0.7 0.2 50meg 0 0 0)
Vh2 h2 h1 SIN(0 0.05 100meg 0 0 30)
Vh3 h h2 SIN(0 0.02 150meg 0 0 -60)
Vr r 0 SIN(0 1 50meg 0 0 90)
.control
set filetype=binary
tran 0.05n 200n 0 0.05n
write harmonics.raw v(h) v(r)
.endc
.end
