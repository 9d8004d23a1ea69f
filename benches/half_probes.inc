* collector and base current of every Q1 unit of both halves, the current into each half's input
.save @q.xdut.xcore.xhalfp.xq11.qnpn13g2[ic] @q.xdut.xcore.xhalfp.xq11.qnpn13g2[ib]
.save @q.xdut.xcore.xhalfp.xq12.qnpn13g2[ic] @q.xdut.xcore.xhalfp.xq12.qnpn13g2[ib]
.save @q.xdut.xcore.xhalfp.xq13.qnpn13g2[ic] @q.xdut.xcore.xhalfp.xq13.qnpn13g2[ib]
.save @q.xdut.xcore.xhalfp.xq14.qnpn13g2[ic] @q.xdut.xcore.xhalfp.xq14.qnpn13g2[ib]
.save @q.xdut.xcore.xhalfn.xq11.qnpn13g2[ic] @q.xdut.xcore.xhalfn.xq11.qnpn13g2[ib]
.save @q.xdut.xcore.xhalfn.xq12.qnpn13g2[ic] @q.xdut.xcore.xhalfn.xq12.qnpn13g2[ib]
.save @q.xdut.xcore.xhalfn.xq13.qnpn13g2[ic] @q.xdut.xcore.xhalfn.xq13.qnpn13g2[ib]
.save @q.xdut.xcore.xhalfn.xq14.qnpn13g2[ic] @q.xdut.xcore.xhalfn.xq14.qnpn13g2[ib]
