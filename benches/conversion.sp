qmix conversion gain and supply current

.param frf=915.5meg flo=915meg alo=0.2 prf_dbm=-30

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
VPD pd 0 0

.include rf_drive.sp
.include lo_and_if.sp

.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd)
save v(xdut.dp) v(xdut.dn) v(xdut.bip) v(xdut.bqp) v(xdut.bin) v(xdut.bqn)
save @q.xdut.xcore.xqp.xq1a.qnpn13g2[ic] @q.xdut.xcore.xqp.xq1a.qnpn13g2[ie] @q.xdut.xcore.xqp.xq1b.qnpn13g2[ic] @q.xdut.xcore.xqp.xq1b.qnpn13g2[ie] @q.xdut.xcore.xqp.xq1c.qnpn13g2[ic] @q.xdut.xcore.xqp.xq1c.qnpn13g2[ie] @q.xdut.xcore.xqp.xq1d.qnpn13g2[ic] @q.xdut.xcore.xqp.xq1d.qnpn13g2[ie]
save @q.xdut.xcore.xqp.xq2a.qnpn13g2[ic] @q.xdut.xcore.xqp.xq2a.qnpn13g2[ie] @q.xdut.xcore.xqp.xq2b.qnpn13g2[ic] @q.xdut.xcore.xqp.xq2b.qnpn13g2[ie] @q.xdut.xcore.xqp.xq2c.qnpn13g2[ic] @q.xdut.xcore.xqp.xq2c.qnpn13g2[ie] @q.xdut.xcore.xqp.xq2d.qnpn13g2[ic] @q.xdut.xcore.xqp.xq2d.qnpn13g2[ie]
save @q.xdut.xcore.xqp.xq3a.qnpn13g2[ic] @q.xdut.xcore.xqp.xq3a.qnpn13g2[ie] @q.xdut.xcore.xqp.xq3b.qnpn13g2[ic] @q.xdut.xcore.xqp.xq3b.qnpn13g2[ie] @q.xdut.xcore.xqp.xq3c.qnpn13g2[ic] @q.xdut.xcore.xqp.xq3c.qnpn13g2[ie] @q.xdut.xcore.xqp.xq3d.qnpn13g2[ic] @q.xdut.xcore.xqp.xq3d.qnpn13g2[ie]
save @q.xdut.xcore.xqp.xq4a.qnpn13g2[ic] @q.xdut.xcore.xqp.xq4a.qnpn13g2[ie] @q.xdut.xcore.xqp.xq4b.qnpn13g2[ic] @q.xdut.xcore.xqp.xq4b.qnpn13g2[ie] @q.xdut.xcore.xqp.xq4c.qnpn13g2[ic] @q.xdut.xcore.xqp.xq4c.qnpn13g2[ie] @q.xdut.xcore.xqp.xq4d.qnpn13g2[ic] @q.xdut.xcore.xqp.xq4d.qnpn13g2[ie]
save @q.xdut.xcore.xqn.xq1a.qnpn13g2[ic] @q.xdut.xcore.xqn.xq1a.qnpn13g2[ie] @q.xdut.xcore.xqn.xq1b.qnpn13g2[ic] @q.xdut.xcore.xqn.xq1b.qnpn13g2[ie] @q.xdut.xcore.xqn.xq1c.qnpn13g2[ic] @q.xdut.xcore.xqn.xq1c.qnpn13g2[ie] @q.xdut.xcore.xqn.xq1d.qnpn13g2[ic] @q.xdut.xcore.xqn.xq1d.qnpn13g2[ie]
save @q.xdut.xcore.xqn.xq2a.qnpn13g2[ic] @q.xdut.xcore.xqn.xq2a.qnpn13g2[ie] @q.xdut.xcore.xqn.xq2b.qnpn13g2[ic] @q.xdut.xcore.xqn.xq2b.qnpn13g2[ie] @q.xdut.xcore.xqn.xq2c.qnpn13g2[ic] @q.xdut.xcore.xqn.xq2c.qnpn13g2[ie] @q.xdut.xcore.xqn.xq2d.qnpn13g2[ic] @q.xdut.xcore.xqn.xq2d.qnpn13g2[ie]
save @q.xdut.xcore.xqn.xq3a.qnpn13g2[ic] @q.xdut.xcore.xqn.xq3a.qnpn13g2[ie] @q.xdut.xcore.xqn.xq3b.qnpn13g2[ic] @q.xdut.xcore.xqn.xq3b.qnpn13g2[ie] @q.xdut.xcore.xqn.xq3c.qnpn13g2[ic] @q.xdut.xcore.xqn.xq3c.qnpn13g2[ie] @q.xdut.xcore.xqn.xq3d.qnpn13g2[ic] @q.xdut.xcore.xqn.xq3d.qnpn13g2[ie]
save @q.xdut.xcore.xqn.xq4a.qnpn13g2[ic] @q.xdut.xcore.xqn.xq4a.qnpn13g2[ie] @q.xdut.xcore.xqn.xq4b.qnpn13g2[ic] @q.xdut.xcore.xqn.xq4b.qnpn13g2[ie] @q.xdut.xcore.xqn.xq4c.qnpn13g2[ic] @q.xdut.xcore.xqn.xq4c.qnpn13g2[ie] @q.xdut.xcore.xqn.xq4d.qnpn13g2[ic] @q.xdut.xcore.xqn.xq4d.qnpn13g2[ie]
tran 45.53p 2.5u 0.45u 45.53p

* each switch's collector and emitter current, summed over its four instances
let ic_p1 = @q.xdut.xcore.xqp.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq1b.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq1c.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq1d.qnpn13g2[ic]
let ie_p1 = @q.xdut.xcore.xqp.xq1a.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq1b.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq1c.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq1d.qnpn13g2[ie]
let ic_p2 = @q.xdut.xcore.xqp.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq2c.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq2d.qnpn13g2[ic]
let ie_p2 = @q.xdut.xcore.xqp.xq2a.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq2b.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq2c.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq2d.qnpn13g2[ie]
let ic_p3 = @q.xdut.xcore.xqp.xq3a.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq3b.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq3c.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq3d.qnpn13g2[ic]
let ie_p3 = @q.xdut.xcore.xqp.xq3a.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq3b.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq3c.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq3d.qnpn13g2[ie]
let ic_p4 = @q.xdut.xcore.xqp.xq4a.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq4b.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq4c.qnpn13g2[ic] + @q.xdut.xcore.xqp.xq4d.qnpn13g2[ic]
let ie_p4 = @q.xdut.xcore.xqp.xq4a.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq4b.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq4c.qnpn13g2[ie] + @q.xdut.xcore.xqp.xq4d.qnpn13g2[ie]
let ic_n1 = @q.xdut.xcore.xqn.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq1b.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq1c.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq1d.qnpn13g2[ic]
let ie_n1 = @q.xdut.xcore.xqn.xq1a.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq1b.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq1c.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq1d.qnpn13g2[ie]
let ic_n2 = @q.xdut.xcore.xqn.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq2c.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq2d.qnpn13g2[ic]
let ie_n2 = @q.xdut.xcore.xqn.xq2a.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq2b.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq2c.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq2d.qnpn13g2[ie]
let ic_n3 = @q.xdut.xcore.xqn.xq3a.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq3b.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq3c.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq3d.qnpn13g2[ic]
let ie_n3 = @q.xdut.xcore.xqn.xq3a.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq3b.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq3c.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq3d.qnpn13g2[ie]
let ic_n4 = @q.xdut.xcore.xqn.xq4a.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq4b.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq4c.qnpn13g2[ic] + @q.xdut.xcore.xqn.xq4d.qnpn13g2[ic]
let ie_n4 = @q.xdut.xcore.xqn.xq4a.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq4b.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq4c.qnpn13g2[ie] + @q.xdut.xcore.xqn.xq4d.qnpn13g2[ie]

wrdata conversion.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd) v(xdut.dp) v(xdut.dn)
wrdata switches.txt v(xdut.bip) v(xdut.bqp) v(xdut.bin) v(xdut.bqn) ic_p1 ie_p1 ic_p2 ie_p2 ic_p3 ie_p3 ic_p4 ie_p4 ic_n1 ie_n1 ic_n2 ie_n2 ic_n3 ie_n3 ic_n4 ie_n4
.endc
.end
