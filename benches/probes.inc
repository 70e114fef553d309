* Written by kusxo/probes.py from cells/; run `make probes` after a netlist change.
.save v(outn)
.save v(outp)
.save v(xdut.xbuf.bg_a)
.save v(xdut.xbuf.bg_b)
.save v(xdut.xbuf.bg_e)
.save v(xdut.xbuf.follow)
.save v(xdut.xbuf.out_n_c)
.save v(xdut.xbuf.out_p_c)
.save v(xdut.xbuf.out_tail)
.save v(xdut.xbuf.pre_n)
.save v(xdut.xbuf.pre_p)
.save v(xdut.xbuf.pre_tail)
.save v(xdut.xbuf.vbg)
.save v(xdut.xcore.xba_g0)
.save v(xdut.xcore.xba_g1)
.save v(xdut.xcore.xba_g2)
.save v(xdut.xcore.xba_g3)
.save v(xdut.xcore.xba_p0)
.save v(xdut.xcore.xba_p1)
.save v(xdut.xcore.xba_p2)
.save v(xdut.xcore.xba_p3)
.save v(xdut.xcore.xbb_g0)
.save v(xdut.xcore.xbb_g1)
.save v(xdut.xcore.xbb_g2)
.save v(xdut.xcore.xbb_g3)
.save v(xdut.xcore.xbb_p0)
.save v(xdut.xcore.xbb_p1)
.save v(xdut.xcore.xbb_p2)
.save v(xdut.xcore.xbb_p3)
.save v(xdut.xloop.collector_detector)
.save v(xdut.xloop.collector_reference)
.save v(xdut.xloop.hold)
.save v(xdut.xloop.level_diode)
.save v(xdut.xloop.reference)
.save v(xo)
