Port waveforms with a known balance
* current 1, 2, 3 mA peak at 100 MHz for 1 us each (v(cur) in volts stands for amperes),
* port resistance -40, -20, -10 ohm, collector crest 0.95, 1.05, 1.45 V, throttle 10, 20, 40 uA;
* against R1 = 15 ohm the balance lies halfway between the last two levels
* v(ps) adds -30 ohm over the first 0.7 us of each level, as an unsettled loop would
.param f=100meg
Bcur cur 0 V = (1m + 1m*u(time-1u) + 1m*u(time-2u)) * sin(2*3.14159265358979*f*time)
Bport p 0 V = -(40 - 20*u(time-1u) - 10*u(time-2u)) * v(cur)
Bc c 0 V = 0.9 + 0.1*u(time-1u) + 0.4*u(time-2u) + 0.05*sin(2*3.14159265358979*f*time)
Bthr thr 0 V = 10 + 10*u(time-1u) + 20*u(time-2u)
Bsettle ps 0 V = -(40 - 20*u(time-1u) - 10*u(time-2u)
+ + 30*(u(time) - u(time-0.7u) + u(time-1u) - u(time-1.7u) + u(time-2u) - u(time-2.7u))) * v(cur)
Bdown down 0 V = (3m - 1m*u(time-1u) - 1m*u(time-2u)) * sin(2*3.14159265358979*f*time)
Bportdown pd 0 V = -(10 + 10*u(time-1u) + 20*u(time-2u)) * v(down)
.control
set filetype=binary
tran 0.1n 3u 0 0.1n
write balance_levels.raw
.endc
.end
