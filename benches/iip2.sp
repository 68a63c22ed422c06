qmix two-tone IM2 at 2 MHz

.param f1=915.5meg f2=917.5meg flo=915meg alo=0.2
* power of each tone at the pins
.param ptone_dbm=-15

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
VPD pd 0 0

* each leg's EMF for one tone, which puts ptone_dbm into the 100 ohm termination of unloaded pins
.param vtone={sqrt(200*1e-3*10**(ptone_dbm/10))}

* both tones from 100 ohm differential into a 100 ohm termination, each leg two sources in series
VRFP1 rfsp rfsp2 sin(0 {vtone} {f1} 0 0 0)
VRFP2 rfsp2 0 sin(0 {vtone} {f2} 0 0 0)
VRFN1 rfsn rfsn2 sin(0 {vtone} {f1} 0 0 180)
VRFN2 rfsn2 0 sin(0 {vtone} {f2} 0 0 180)
RSP rfsp rfp 50
RSN rfsn rfn 50
RTRF rfp rfn 100

.include lo_and_if.sp

.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
* 1 us of settling, then a 2 us window: whole periods of 500 kHz, every RF, LO and IF tone and product
tran 45.53p 3u 0.95u 45.53p
wrdata iip2.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
.endc
.end
