Two-pole loop cut on net n by kusxo.loopgain run

Xloop 0 two_pole gb=2m

Vprobe xloop.n_cut xloop.n DC 0 AC 1
Iprobe 0 xloop.n DC 0 AC 0

.control
set filetype=binary
ac dec 50 1e3 100e9
write voltage.raw v(xloop.n_cut) v(xloop.n) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1e3 100e9
write current.raw v(xloop.n_cut) v(xloop.n) i(vprobe)
.endc
.end
