* ==============================================================================
* stirail_amp.spice    Op-amp level: enable, bias, core, output
* ==============================================================================

.subckt stirail_amp VDD VSS xp xn OUT REF EN

xen     VDD VSS EN enable enable_b                          stirail_en
xbias   VDD VSS enable enable_b nbias pbias ptop ncas pcas  stirail_bias
xcore   VDD VSS xp xn o1 nbias pbias ptop ncas pcas         stirail_core
xout    VDD VSS o1 OUT REF nbias pbias enable_b             stirail_out

.ends stirail_amp
