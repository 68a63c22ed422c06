* qmix: quadrature down-conversion mixer with a shared transconductor

.include qmix_sizes.spice
.include switch_quad.spice
.include qmix_core.spice
.include qmix_bias.spice

.subckt qmix VDD VSS PD RFP RFN LOIP LOQP LOIN LOQN IFIP IFIN IFQP IFQN
XCORE VDD VSS PD RFP RFN LOIP LOQP LOIN LOQN IFIP IFIN IFQP IFQN VGM VAUX VLOCM RC RD DP DN BIP BQP BIN BQN qmix_core
XBIAS VDD VSS PD VGM VAUX VLOCM RC qmix_bias
.ends qmix
