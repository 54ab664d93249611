* ==============================================================================
* stirail_amp.spice    Op-amp level: enable, bias, core, output
* ==============================================================================

.subckt stirail_amp VDD VSS xp xn OUT REF EN

xen     VDD VSS EN enable enable_b                          stirail_en
xbias   VDD VSS enable enable_b nbias pbias ptop ncas pcas  stirail_bias
xcore   VDD VSS xp xn o1 nbias pbias ptop ncas pcas         stirail_core
xout    VDD VSS o1 OUT REF nbias pbias enable_b             stirail_out

* wire loads, bias lines between blocks
xwire_nbias  nbias  VSS  cparasitic  c=40f
xwire_pbias  pbias  VSS  cparasitic  c=40f
xwire_ptop   ptop   VSS  cparasitic  c=20f
xwire_ncas   ncas   VSS  cparasitic  c=20f
xwire_pcas   pcas   VSS  cparasitic  c=20f
xwire_o1     o1     VSS  cparasitic  c=10f

.ends stirail_amp
