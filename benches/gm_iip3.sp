qmix transconductor IIP3 in place, from the channel current of M1 and M3 under two RF tones

.param f1=919meg f2=921meg flo=915meg alo=0.2
* power of each tone at the pins for the first window, and the rise for the second
.param plow_dbm=-15 rise_db=3

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
VPD pd 0 0

* each leg's EMF for one tone, which puts plow_dbm into the 100 ohm termination of unloaded pins
.param vtone={sqrt(200*1e-3*10**(plow_dbm/10))}
.param vrise={vtone*(10**(rise_db/20) - 1)}

* At 2 us both tones stand at a whole period, so the sources that raise each tone by rise_db start
* there in phase with it and hold zero before it.
VRFP1 rfsp rfp1 sin(0 {vtone} {f1} 0 0 0)
VRFP2 rfp1 rfp2 sin(0 {vtone} {f2} 0 0 0)
VRFP3 rfp2 rfp3 sin(0 {vrise} {f1} 2u 0 0)
VRFP4 rfp3 0 sin(0 {vrise} {f2} 2u 0 0)
VRFN1 rfsn rfn1 sin(0 {vtone} {f1} 0 0 180)
VRFN2 rfn1 rfn2 sin(0 {vtone} {f2} 0 0 180)
VRFN3 rfn2 rfn3 sin(0 {vrise} {f1} 2u 0 180)
VRFN4 rfn3 0 sin(0 {vrise} {f2} 2u 0 180)
RSP rfsp rfp 50
RSN rfsn rfn 50
RTRF rfp rfn 100

.include lo_and_if.sp

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn)
+ @n.xdut.xcore.xm1p.nsg13_lv_nmos[ids] @n.xdut.xcore.xm3p.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xm1n.nsg13_lv_nmos[ids] @n.xdut.xcore.xm3n.nsg13_lv_nmos[ids]
* 1 us of settling and a 1 us window at the judged level, 0.3 us to settle at the raised one and its
* 1 us window; 1 us holds whole periods of every tone, product and the LO
tran 45.53p 3.3u 0.95u 45.53p
let ids_p = @n.xdut.xcore.xm1p.nsg13_lv_nmos[ids] + @n.xdut.xcore.xm3p.nsg13_lv_nmos[ids]
let ids_n = @n.xdut.xcore.xm1n.nsg13_lv_nmos[ids] + @n.xdut.xcore.xm3n.nsg13_lv_nmos[ids]
wrdata gm_iip3.txt ids_p ids_n v(rfp) v(rfn)
.endc
.end
