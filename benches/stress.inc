* ==========================================================================
* stress.inc   nodes read for the device stress figure
* ==========================================================================
.save v(xdut.tp) v(xdut.tn) v(xdut.sp1) v(xdut.sp2) v(xdut.sn1) v(xdut.sn2)
.save v(vtunem) v(vssm) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(xdut.xcore.ba0)
.save v(xdut.xcore.bb0) v(xdut.xcore.ba1) v(xdut.xcore.bb1) v(xdut.xcore.ba2) v(xdut.xcore.bb2) v(xdut.xcore.ba3)
.save v(xdut.xcore.bb3) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.xsrcp.n10)
.save v(xdut.xsrcp.n20) v(xdut.xsrcp.n11) v(xdut.xsrcp.n21) v(xdut.xsrcp.n12) v(xdut.xsrcp.n22) v(xdut.xsrcp.n13)
.save v(xdut.xsrcp.n23) v(xdut.xsrcp.na0) v(xdut.xsrcp.nb0) v(xdut.xsrcp.na1) v(xdut.xsrcp.nb1) v(xdut.xsrcp.na2)
.save v(xdut.xsrcp.nb2) v(xdut.xsrcp.na3) v(xdut.xsrcp.nb3) v(xdut.xsrcn.n10) v(xdut.xsrcn.n20) v(xdut.xsrcn.n11)
.save v(xdut.xsrcn.n21) v(xdut.xsrcn.n12) v(xdut.xsrcn.n22) v(xdut.xsrcn.n13) v(xdut.xsrcn.n23) v(xdut.xsrcn.na0)
.save v(xdut.xsrcn.nb0) v(xdut.xsrcn.na1) v(xdut.xsrcn.nb1) v(xdut.xsrcn.na2) v(xdut.xsrcn.nb2) v(xdut.xsrcn.na3)
.save v(xdut.xsrcn.nb3) v(outp) v(outn) v(xdut.xbuffer.gatep) v(xdut.xbuffer.gaten) v(xdut.xbuffer.tail)
