qmix I/Q amplitude and phase at a 2 MHz IF

.param frf=917meg flo=915meg alo=0.2 prf_dbm=-30

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
VPD pd 0 0

.include rf_drive.sp
.include lo_and_if.sp

.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
* 0.3 us of settling, then two IF periods, which are also whole periods of the RF and the LO
tran 45.53p 1.3u 0.25u 45.53p
wrdata imbalance.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
.endc
.end
