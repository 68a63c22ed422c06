* qmix_bias: constant-gm reference, start-up, the VGM servo on the core's replica, VAUX from VGM, VLOCM, power-down

.subckt qmix_bias VDD VSS PD VGM VAUX VLOCM RC
* power-down inverter
XMIP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* constant-gm reference: two diodes held at one voltage, the wide one on an rppd source resistor
XMN1 NA NA VSS VSS sg13_lv_nmos w={ref_w} l={m_l} ng=1
XMN2 NB NB SR VSS sg13_lv_nmos w={ref_ratio*ref_w} l={m_l} ng={ref_ratio}
XRS SR VSS VSS rppd w=2u l={ref_rs_l}
XMPA NAS PG VDD VDD sg13_lv_pmos w=56u l=0.5u ng=14
XMPAC NA PC NAS VDD sg13_lv_pmos w=56u l=0.5u ng=14
XMPB NBS PG VDD VDD sg13_lv_pmos w=56u l=0.5u ng=14
XMPBC NB PC NBS VDD sg13_lv_pmos w=56u l=0.5u ng=14
XART VDD VSS NB NA PG NA ota_n

* start-up: the detector sees PG near VDD and the injector lifts NA
XMSD1 KD PD VDD VDD sg13_lv_pmos w=2u l=0.13u
XMSD2 K PG KD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMSD3 K VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
XMSI1 KI PD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSI2 NA K KI VDD sg13_lv_pmos w=0.5u l=0.5u

* cascode bias for the PMOS mirrors
XMCB1 PC PC VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1
XMCB2 PC NA VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1

* VGM: mirrored current into the replica's collectors, whose voltage drives the replica gate
XMRC1 RCS PG VDD VDD sg13_lv_pmos w=112u l=0.5u ng=28
XMRC2 RC PC RCS VDD sg13_lv_pmos w=112u l=0.5u ng=28
XCRC RC VSS cap_cmim w=10u l=10u
XRW RC VGM VSS rhigh w=0.5u l={rwake_l}
XCW VGM VSS cap_cmim w={cwake_side} l={cwake_side}

* VAUX: a fixed fraction of VGM, from an rhigh divider on RC, which carries VGM's DC level. M3's gate then
* follows M1's threshold and sits deeper in weak inversion at the cold corners, where its g3 per current
* is largest. The divider takes under 1 % of the replica's current.
XRVT RC VAUX VSS rhigh w=0.5u l={vdiv_top_l}
XRVB VAUX VSS VSS rhigh w=0.5u l={vdiv_bottom_l}
XCVA VAUX VSS cap_cmim w={crf1_side} l={crf1_side}

* VLOCM: Vbe plus an rppd drop, from a PMOS pass device in a loop so that it can sit close to VDD
XMV1 N1 PG VDD VDD sg13_lv_pmos w=56u l=0.5u ng=14
XQV N1 N1 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMVP VLOCM VP VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8
XRD VLOCM F VSS rppd w=2u l=34.5u
XMVS F NA VSS VSS sg13_lv_nmos w={ref_w} l={m_l} ng=1
XAVL VDD VSS F N1 VP NA ota_n
XCVP VP VDD cap_cmim w=18.2u l=18.2u
XCVL VLOCM VSS cap_cmim w=36.5u l=36.5u

* power-down pulls
XPPG PG PDB VDD VDD sg13_lv_pmos w=2u l=0.13u
XPVP VP PDB VDD VDD sg13_lv_pmos w=2u l=0.13u
XPNA NA PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XPNB NB PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRC RC PD VSS VSS sg13_lv_nmos w=2u l=0.13u
XPGM VGM PD VSS VSS sg13_lv_nmos w=2u l=0.13u
XPAX VAUX PD VSS VSS sg13_lv_nmos w=2u l=0.13u
XPLO VLOCM PD VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends qmix_bias

* five-transistor amplifiers; the output follows the first input
.subckt ota_n VDD VSS INP INN OUT BIAS
XMT T BIAS VSS VSS sg13_lv_nmos w=0.15u l=1u
XMA A INP T VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMB OUT INN T VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMLA A A VDD VDD sg13_lv_pmos w=3u l=0.5u
XMLB OUT A VDD VDD sg13_lv_pmos w=3u l=0.5u
.ends ota_n
