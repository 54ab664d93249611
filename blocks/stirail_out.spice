* ==============================================================================
* stirail_out.spice    Class-A output stage with level shift
* ==============================================================================

.subckt stirail_out VDD VSS o1 out nbias pbias enable enable_b

* level shift
xfollow      VDD    o1     drive  VSS  sg13_hv_nmos  w=10u  l=1u  ng=2
xfollow_src  drive  nbias  VSS    VSS  sg13_hv_nmos  w=20u  l=2u  ng=4

* driver and load
xdriver  out  drive  VSS  VSS  sg13_hv_nmos  w=80u   l=1u  ng=16
xload    out  pbias  VDD  VDD  sg13_hv_pmos  w=300u  l=2u  ng=30

* miller capacitor, bottom plate on out
xcomp  o1  out  cap_cmim  w=19.1u  l=19.1u

* power-down
xoff_o1     o1     enable_b  VSS  VSS  sg13_hv_nmos  w=1u  l=1u  ng=1
xoff_drive  drive  enable_b  VSS  VSS  sg13_hv_nmos  w=1u  l=1u  ng=1

* wire loads
xwire_drive  drive  VSS  cparasitic  c=10f

.ends stirail_out
