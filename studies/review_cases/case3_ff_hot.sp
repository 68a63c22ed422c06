case 3 at ff_hot, power-down entry of one core side with lo and rf applied

.lib cornerMOSlv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include switch_quad.spice
.temp 85
* with default trtol the run stops near 20 to 50 ns with a timestep too small in an npn13G2
.options trtol=1 chgtol=1e-16

.param vdd=1.32 vlocm=1.02 flo=915meg alo=0.2 frf=915.5meg arf=0.25 wm1=48u
.param tpd=300n

* supplies and power-down control
VDD vdd 0 {vdd}
VPD pd 0 pulse(0 {vdd} {tpd} 100p 100p 10u 20u)
VPDB pdb 0 pulse({vdd} 0 {tpd} 100p 100p 10u 20u)

* replica, used only to set VGM as the planned servo would
VGMR gr 0 0.6
VLR vlr 0 {vlocm}
XMR dr gr 0 0 sg13_lv_nmos w={wm1} l=0.13u ng=24
VIR er dr 0
XQRA cr vlr er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XQRB cr vlr er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XQRC cr vlr er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XQRD cr vlr er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XRLR vdd cr 0 rppd w=1u l=2.45u

* bias sources, released at power-down
* the generators are ideal sources that stop driving at the pd edge, so only the nmos pulls hold the nodes
VGMS gms 0 0.6
SGM gms gm pdb 0 swbias
VLS vls 0 {vlocm}
SLO vls vlocm pdb 0 swbias
.model swbias sw vt=0.66 vh=0.1 ron=1 roff=1e12

* power-down pulls
XMPG gm pd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMPL vlocm pd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* core side, gate bias and rf port at -5 dBm
RG gm g 20k
XCRF rfp g cap_cmim w=25.8u l=25.8u
RTRF rfp 0 50
RSRF rfp rfs 50
VRF rfs 0 sin(0 {arf} {frf} 0 0 0)
XM1 d g 0 0 sg13_lv_nmos w={wm1} l=0.13u ng=24
VIC e d 0

* switching quad and loads
XQ e b1 b2 b3 b4 c1 c2 c3 c4 0 vdd switch_quad
XRL1 vdd c1 0 rppd w=1u l=2.45u
XRL2 vdd c2 0 rppd w=1u l=2.45u
XRL3 vdd c3 0 rppd w=1u l=2.45u
XRL4 vdd c4 0 rppd w=1u l=2.45u

* lo drive, four phases from 50 ohm
RB1 vlocm b1 20k
RB2 vlocm b2 20k
RB3 vlocm b3 20k
RB4 vlocm b4 20k
XCB1 l1 b1 cap_cmim w=44.7u l=44.7u
XCB2 l2 b2 cap_cmim w=44.7u l=44.7u
XCB3 l3 b3 cap_cmim w=44.7u l=44.7u
XCB4 l4 b4 cap_cmim w=44.7u l=44.7u
RS1 l1 s1 50
RS2 l2 s2 50
RS3 l3 s3 50
RS4 l4 s4 50
VLO1 s1 0 sin(0 {alo} {flo} 0 0 0)
VLO2 s2 0 sin(0 {alo} {flo} 0 0 90)
VLO3 s3 0 sin(0 {alo} {flo} 0 0 180)
VLO4 s4 0 sin(0 {alo} {flo} 0 0 270)

.control
set num_threads=1
dc VGMR 0.4 0.9 0.5m
meas dc vgm find v(gr) when i(VIR)=1m
alter VGMS dc = vgm
alter VGMR dc = vgm
tran 34p 1u 0 34p
let tlo = 1/915e6
let t1 = 300e-9 - 100*tlo
meas tran id_op avg i(VIC) from=$&t1 to=300n
meas tran vd_op avg v(d) from=$&t1 to=300n
let vce1 = v(c1) - v(d)
let vce2 = v(c2) - v(d)
let vce3 = v(c3) - v(d)
let vce4 = v(c4) - v(d)
meas tran vce1_max max vce1
meas tran vce2_max max vce2
meas tran vce3_max max vce3
meas tran vce4_max max vce4
meas tran vd_min min v(d)
wrdata case3_wave.txt v(d) v(c1) v(c2) v(c3) v(c4) v(g) v(b1) v(b2) v(b3) v(b4) v(gm) v(vlocm) i(VIC)
.endc
.end
