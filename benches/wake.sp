qmix wake from power-down and power-down entered from operation, with the LO and an RF tone applied throughout

.param frf=915.5meg flo=915meg alo=0.2 prf_dbm=-30

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
* power-down until 0.2 us, enabled until 3 us, then power-down again for 1 us; benches/wake.py
* holds the same edges
VPD pd 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0 3u 0 3.0001u {vdd})

.include rf_drive.sp
.include lo_and_if.sp

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(xdut.rc) v(xdut.rd) i(vdd)
tran 45.53p 4u 0 45.53p
wrdata wake.txt v(pd) v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(xdut.rc) v(xdut.rd) i(vdd)
.endc
.end
