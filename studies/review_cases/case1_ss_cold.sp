case 1 at ss_cold, triode replica against one core side

.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include switch_quad.spice
.temp -40

.param vdd=1.08 vlocm=1.02 flo=915meg alo=0.2 wm1=48u

* supplies
VDD vdd 0 {vdd}
VLOCM vlocm 0 {vlocm}

* replica, swept by an ideal servo
VGMR gr 0 0.6
XMR dr gr 0 0 sg13_lv_nmos w={wm1} l=0.13u ng=24
VIR er dr 0
XQRA cr vlocm er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XQRB cr vlocm er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XQRC cr vlocm er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XQRD cr vlocm er 0 npn13G2 Nx=2 le=0.9u we=0.07u
XRLR vdd cr 0 rppd w=1u l=2.45u

* core side, gate bias and rf port
VGM gm 0 0.6
RG gm g 20k
XCRF rfp g cap_cmim w=25.8u l=25.8u
RTRF rfp 0 50
RSRF rfp rfs 50
VRF rfs 0 0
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
dc VGMR 0.5 1.0 0.5m
meas dc vgm find v(gr) when i(VIR)=1m
meas dc vd_rep find v(dr) when i(VIR)=1m
meas dc vc_rep find v(cr) when i(VIR)=1m
alter VGM dc = vgm
alter VGMR dc = vgm
wrdata replica_dc.txt i(VIR) v(dr) v(cr)
tran 34p 600n 0 34p
* two windows of 100 lo periods each, the first only to show settling
let tlo = 1/915e6
let t2 = 600e-9 - 100*tlo
let t1 = 600e-9 - 200*tlo
meas tran id_early avg i(VIC) from=$&t1 to=$&t2
meas tran id_core avg i(VIC) from=$&t2 to=600n
meas tran vd_core avg v(d) from=$&t2 to=600n
meas tran vd_min min v(d) from=$&t2 to=600n
meas tran vd_max max v(d) from=$&t2 to=600n
meas tran vb1_max max v(b1) from=$&t2 to=600n
meas tran vb1_avg avg v(b1) from=$&t2 to=600n
let ratio = id_core/1m
print dc1.vgm dc1.vd_rep dc1.vc_rep id_core vd_core ratio
.endc
.end
