M1 density and load value at tt

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

* M1 at a 0.25 V drain
VD d 0 0.25
VG g 0 0.62
XM1 d g 0 0 sg13_lv_nmos w=48u l=0.13u ng=24

* load
VR r 0 1
XRL r 0 0 rppd w=1u l=2.45u

.control
set num_threads=1
op
let id_m1 = -i(VD)
let r_load = -1/i(VR)
print id_m1 r_load
dc VD 0 0.6 0.05
let id = -i(VD)
print v(d) id
.endc
.end
