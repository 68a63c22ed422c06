qmix two-tone IM3 at two input levels 10 dB apart

.param f1=915.5meg f2=915.7meg flo=915meg alo=0.2
* power of each tone at the pins for the first window, and the rise for the second
.param plow_dbm=-25 rise_db=10

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
VPD pd 0 0

* each leg's EMF for one tone, which puts plow_dbm into the 100 ohm termination of unloaded pins
.param vtone={sqrt(200*1e-3*10**(plow_dbm/10))}

* Both tones from 100 ohm differential into a 100 ohm termination. At 10.5 us, after the first
* window, a second pair of sources in each leg steps each tone up by rise_db, in phase with it
* (915.5 and 915.7 MHz stand 0.75 and 0.85 periods past a whole number there). A delayed sin source
* holds its value at the delay until then, and a PWL source in each leg cancels that value.
.param vrise={vtone*(10**(rise_db/20) - 1)}
.param degree=0.017453292519943295
.param vhold={vrise*(sin(270*degree) + sin(306*degree))}
VRFP1 rfsp rfp1 sin(0 {vtone} {f1} 0 0 0)
VRFP2 rfp1 rfp2 sin(0 {vtone} {f2} 0 0 0)
VRFP3 rfp2 rfp3 sin(0 {vrise} {f1} 10.5u 0 270)
VRFP4 rfp3 rfp4 sin(0 {vrise} {f2} 10.5u 0 306)
VRFP5 rfp4 0 pwl(0 {-vhold} 10.5u {-vhold} 10.5001u 0)
VRFN1 rfsn rfn1 sin(0 {vtone} {f1} 0 0 180)
VRFN2 rfn1 rfn2 sin(0 {vtone} {f2} 0 0 180)
VRFN3 rfn2 rfn3 sin(0 {vrise} {f1} 10.5u 0 90)
VRFN4 rfn3 rfn4 sin(0 {vrise} {f2} 10.5u 0 126)
VRFN5 rfn4 0 pwl(0 {vhold} 10.5u {vhold} 10.5001u 0)
RSP rfsp rfp 50
RSN rfsn rfn 50
RTRF rfp rfn 100

.include lo_and_if.sp

.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
* 0.5 us of settling, a 10 us window at the low level, 0.3 us to settle at the high one, and its
* 10 us window; 10 us holds whole periods of 100 kHz, every RF, LO and IF tone and product
tran 45.53p 20.8u 0.45u 45.53p
wrdata twotone.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
.endc
.end
