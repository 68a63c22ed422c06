qmix compression at a 2 MHz IF, the input stepped through levels in one transient

.param frf=917meg flo=915meg alo=0.2

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
VPD pd 0 0

* each leg's EMF for a power at the 100 ohm termination of unloaded pins
.param vleg(p)={sqrt(200*1e-3*10**(p/10))}

* The levels are -30, -10, -6, -4, -2, 0 and +2 dBm. The first window runs from 0.5 to 1.0 us. At
* 1.0 us and every 596.5 RF periods after, a source in each leg adds the step to the next level;
* each window starts 0.15 us after its step and lasts 0.5 us. A delayed sin source holds its value at
* the delay until then, so every step falls on a whole or half RF period, where that value is zero.
.param tstep(k)={1u + k*596.5/frf}
VRFP0 rfsp rfp1 sin(0 {vleg(-30)} {frf} 0 0 0)
VRFP1 rfp1 rfp2 sin(0 {vleg(-10) - vleg(-30)} {frf} {tstep(0)} 0 0)
VRFP2 rfp2 rfp3 sin(0 {vleg(-6) - vleg(-10)} {frf} {tstep(1)} 0 180)
VRFP3 rfp3 rfp4 sin(0 {vleg(-4) - vleg(-6)} {frf} {tstep(2)} 0 0)
VRFP4 rfp4 rfp5 sin(0 {vleg(-2) - vleg(-4)} {frf} {tstep(3)} 0 180)
VRFP5 rfp5 rfp6 sin(0 {vleg(0) - vleg(-2)} {frf} {tstep(4)} 0 0)
VRFP6 rfp6 0 sin(0 {vleg(2) - vleg(0)} {frf} {tstep(5)} 0 180)
VRFN0 rfsn rfn1 sin(0 {vleg(-30)} {frf} 0 0 180)
VRFN1 rfn1 rfn2 sin(0 {vleg(-10) - vleg(-30)} {frf} {tstep(0)} 0 180)
VRFN2 rfn2 rfn3 sin(0 {vleg(-6) - vleg(-10)} {frf} {tstep(1)} 0 0)
VRFN3 rfn3 rfn4 sin(0 {vleg(-4) - vleg(-6)} {frf} {tstep(2)} 0 180)
VRFN4 rfn4 rfn5 sin(0 {vleg(-2) - vleg(-4)} {frf} {tstep(3)} 0 0)
VRFN5 rfn5 rfn6 sin(0 {vleg(0) - vleg(-2)} {frf} {tstep(4)} 0 180)
VRFN6 rfn6 0 sin(0 {vleg(2) - vleg(0)} {frf} {tstep(5)} 0 0)

* from 100 ohm differential into a 100 ohm termination
RSP rfsp rfp 50
RSN rfsn rfn 50
RTRF rfp rfn 100

.include lo_and_if.sp

.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
tran 45.53p 4.91u 0.45u 45.53p
wrdata compression.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
.endc
.end
