* qmix_core: shared MGTR transconductor, two switching quads, rppd loads, and the bias replica on the LO ladder

.subckt qmix_core VDD VSS PD RFP RFN LOIP LOQP LOIN LOQN IFIP IFIN IFQP IFQN VGM VAUX VLOCM RC RD DP DN BIP BQP BIN BQN
* transconductor, P side
XC1P RFP G1P cap_cmim w={crf1_side} l={crf1_side}
XC3P RFP G3P cap_cmim w={crf3_side} l={crf3_side}
XR1P VGM G1P VSS rhigh w=0.5u l={rbase_l}
XR3P VAUX G3P VSS rhigh w=0.5u l={rbase_l}
XM1P DP G1P VSS VSS sg13_lv_nmos w={m1_w} l={m_l} ng={m1_ng}
XM3P DP G3P VSS VSS sg13_lv_nmos w={m3_w} l={m_l} ng={m3_ng}

* transconductor, N side
XC1N RFN G1N cap_cmim w={crf1_side} l={crf1_side}
XC3N RFN G3N cap_cmim w={crf3_side} l={crf3_side}
XR1N VGM G1N VSS rhigh w=0.5u l={rbase_l}
XR3N VAUX G3N VSS rhigh w=0.5u l={rbase_l}
XM1N DN G1N VSS VSS sg13_lv_nmos w={m1_w} l={m_l} ng={m1_ng}
XM3N DN G3N VSS VSS sg13_lv_nmos w={m3_w} l={m_l} ng={m3_ng}

* switching quads, collectors crossed between the sides
XQP DP BIP BQP BIN BQN IFIP IFQP IFIN IFQN VSS VDD switch_quad
XQN DN BIP BQP BIN BQN IFIN IFQN IFIP IFQP VSS VDD switch_quad

* loads and IF capacitors
XLIP VDD IFIP VSS rppd w={rl_w} l={rl_l}
XLIN VDD IFIN VSS rppd w={rl_w} l={rl_l}
XLQP VDD IFQP VSS rppd w={rl_w} l={rl_l}
XLQN VDD IFQN VSS rppd w={rl_w} l={rl_l}
XCIP IFIP VSS cap_cmim w=36.5u l=36.5u
XCIN IFIN VSS cap_cmim w=36.5u l=36.5u
XCQP IFQP VSS cap_cmim w=36.5u l=36.5u
XCQN IFQN VSS cap_cmim w=36.5u l=36.5u

* LO coupling and base bias
XCLIP LOIP BIP cap_cmim w=44.7u l=44.7u
XCLQP LOQP BQP cap_cmim w=44.7u l=44.7u
XCLIN LOIN BIN cap_cmim w=44.7u l=44.7u
XCLQN LOQN BQN cap_cmim w=44.7u l=44.7u
XRBIP VLOCM BIP VSS rhigh w=0.5u l={rbase_l}
XRBQP VLOCM BQP VSS rhigh w=0.5u l={rbase_l}
XRBIN VLOCM BIN VSS rhigh w=0.5u l={rbase_l}
XRBQN VLOCM BQN VSS rhigh w=0.5u l={rbase_l}

* power-down clamps: PD high holds M1's drains at VSS, so that the LO cannot pump them below VSS
* through the base-emitter capacitance once the switches and M1 stop conducting, and Vce stays at
* VDD (hbt_vce over the wake bench's second PD edge); off in operation
XMCP DP PD VSS VSS sg13_lv_nmos w=2u l=0.13u
XMCN DN PD VSS VSS sg13_lv_nmos w=2u l=0.13u

* bias replica: a sixth of M1 in two of its fingers, under one npn13G2 of Nx = 2 a switch; M3 carries under 1 %
* of M1's current and is left out, so the mirror into RC sets M1 alone
XM1R RD RC VSS VSS sg13_lv_nmos w={2*m1_w/m1_ng} l={m_l} ng=2
XQRI RC BIP RD VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQRQ RC BQP RD VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQRIN RC BIN RD VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQRQN RC BQN RD VSS npn13G2 Nx=2 le=0.9u we=0.07u

* start-up state of the operating point: the core's levels at tt, nominal, LO off
.nodeset v(DP)=0.182 v(DN)=0.182 v(RD)=0.193 v(BIP)=0.939 v(BQP)=0.939 v(BIN)=0.939 v(BQN)=0.939
.nodeset v(IFIP)=0.807 v(IFIN)=0.807 v(IFQP)=0.807 v(IFQN)=0.807
.ends qmix_core
