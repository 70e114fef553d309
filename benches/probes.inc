* Written by kusxo/probes.py from cells/; run `make probes` after a netlist change.
.save v(outn)
.save v(outp)
.save v(xdut.xbuf.follow)
.save v(xdut.xbuf.out_n_c)
.save v(xdut.xbuf.out_p_c)
.save v(xdut.xbuf.out_tail)
.save v(xdut.xbuf.pre_n)
.save v(xdut.xbuf.pre_p)
.save v(xdut.xbuf.pre_tail)
.save v(xdut.xcore.xba.g0)
.save v(xdut.xcore.xba.g1)
.save v(xdut.xcore.xba.g2)
.save v(xdut.xcore.xba.g3)
.save v(xdut.xcore.xba.p0)
.save v(xdut.xcore.xba.p1)
.save v(xdut.xcore.xba.p2)
.save v(xdut.xcore.xba.p3)
.save v(xdut.xcore.xbb.g0)
.save v(xdut.xcore.xbb.g1)
.save v(xdut.xcore.xbb.g2)
.save v(xdut.xcore.xbb.g3)
.save v(xdut.xcore.xbb.p0)
.save v(xdut.xcore.xbb.p1)
.save v(xdut.xcore.xbb.p2)
.save v(xdut.xcore.xbb.p3)
.save v(xdut.xloop.collector_detector)
.save v(xdut.xloop.collector_reference)
.save v(xdut.xloop.hold)
.save v(xdut.xloop.level_diode)
.save v(xdut.xloop.reference)
.save v(xo)
