qmix against gilbert_ref, conversion gain and supply current of each

.param frf=915.5meg flo=915meg alo=0.2 prf_dbm=-30

* the conversion bench's RF drive, LO drive and IF load, one copy for each mixer
.subckt drive rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn
.include rf_drive.sp
.include lo_and_if.sp
.ends drive

* qmix
XQMIX qmix_vdd 0 pd qmix_rfp qmix_rfn qmix_loip qmix_loqp qmix_loin qmix_loqn qmix_ifip qmix_ifin qmix_ifqp qmix_ifqn qmix
VDDQMIX qmix_vdd 0 {vdd}
XDRIVEQMIX qmix_rfp qmix_rfn qmix_loip qmix_loqp qmix_loin qmix_loqn qmix_ifip qmix_ifin qmix_ifqp qmix_ifqn drive

* gilbert_ref
XGILBERT gilbert_vdd 0 pd gilbert_rfp gilbert_rfn gilbert_loip gilbert_loqp gilbert_loin gilbert_loqn gilbert_ifip gilbert_ifin gilbert_ifqp gilbert_ifqn gilbert_ref
VDDGILBERT gilbert_vdd 0 {vdd}
XDRIVEGILBERT gilbert_rfp gilbert_rfn gilbert_loip gilbert_loqp gilbert_loin gilbert_loqn gilbert_ifip gilbert_ifin gilbert_ifqp gilbert_ifqn drive

VPD pd 0 0

.control
set wr_singlescale
set wr_vecnames
save v(qmix_ifip) v(qmix_ifin) v(qmix_ifqp) v(qmix_ifqn) v(qmix_rfp) v(qmix_rfn) i(vddqmix)
save v(gilbert_ifip) v(gilbert_ifin) v(gilbert_ifqp) v(gilbert_ifqn) v(gilbert_rfp) v(gilbert_rfn) i(vddgilbert)
* the base nets are written for the LO amplitude at the switches, and the post does not read them
save v(xqmix.bip) v(xqmix.bin) v(xgilbert.xcore.bip) v(xgilbert.xcore.bin)
* 1/16 of the LO period, coarser than the conversion bench's 1/24 to keep CI within its hour; the
* advantage moved by 0.013 dB or less against 1/24
tran 68.306p 2.5u 0.45u 68.306p
wrdata gilbert.txt v(qmix_ifip) v(qmix_ifin) v(qmix_ifqp) v(qmix_ifqn) v(qmix_rfp) v(qmix_rfn) i(vddqmix) v(gilbert_ifip) v(gilbert_ifin) v(gilbert_ifqp) v(gilbert_ifqn) v(gilbert_rfp) v(gilbert_rfn) i(vddgilbert) v(xqmix.bip) v(xqmix.bin) v(xgilbert.xcore.bip) v(xgilbert.xcore.bin)
.endc
.end
