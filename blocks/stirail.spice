* ==============================================================================
* stirail.spice    Channel level: network and op-amp
* ==============================================================================

.subckt stirail VDD VSS INP INN REF OUT EN

xnet    INP INN REF OUT xp xn VSS                           stirail_rnet
xamp    VDD VSS xp xn OUT REF EN                            stirail_amp

.ends stirail
