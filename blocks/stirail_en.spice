* ==============================================================================
* stirail_en.spice    Enable buffer, EN to en and en_b
* ==============================================================================

.subckt stirail_en VDD VSS EN en en_b

* first inverter, EN to en_b
* l=1u because one device holds VDD in power-down
xinv1_n  en_b    EN      VSS  VSS  sg13_hv_nmos  w=1u  l=1u
xinv1_p  en_b    EN      VDD  VDD  sg13_hv_pmos  w=2u  l=1u

* second inverter, drives the switch gates
xinv2_n  en      en_b    VSS  VSS  sg13_hv_nmos  w=2u  l=1u
xinv2_p  en      en_b    VDD  VDD  sg13_hv_pmos  w=4u  l=1u

* wire loads, switch lines
xwire_en   en    VSS     cparasitic  c=40f
xwire_en_b en_b  VSS     cparasitic  c=40f

.ends stirail_en
