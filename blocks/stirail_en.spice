* ==============================================================================
* stirail_en.spice    Enable buffer, EN to enable and enable_b
* ==============================================================================

.subckt stirail_en VDD VSS EN enable enable_b

* first inverter, EN to enable_b
* l=1u because one device holds VDD in power-down
xinv1_n  enable_b  EN  VSS  VSS  sg13_hv_nmos  w=1u  l=1u
xinv1_p  enable_b  EN  VDD  VDD  sg13_hv_pmos  w=2u  l=1u

* second inverter, drives the switch gates
xinv2_n  enable  enable_b  VSS  VSS  sg13_hv_nmos  w=2u  l=1u
xinv2_p  enable  enable_b  VDD  VDD  sg13_hv_pmos  w=4u  l=1u

.ends stirail_en
