* ==============================================================================
* stirail_out.spice    Class-A output stage, level shift and start-up preset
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

* power-down; xhold below also holds drive at VSS
xoff_o1  o1  enable_b  VSS  VSS  sg13_hv_nmos  w=1u  l=1u  ng=1

* ==============================================================================
* Start-up preset
* ==============================================================================

* From the enable edge until a delay after ready runs out, o1 is tied to out.
* The stage then biases itself where the driver sinks the source current, so
* o1 is released at its working level and the loop moves out to its final
* value without the swing to VDD that a release from VSS gave. A release at
* ready itself frees o1 while ptop, pcas and ncas still charge, so the delay
* lets them settle.

* delay ramp, a 0.25 Ib copy of pbias into 0.54 pF, so the delay follows
* the bias current, start-up pulse included, like the lines it waits for;
* l=2u for VDD across it in power-down
xdelay_src    delay  pbias  VDD  VDD  sg13_hv_pmos  w=2.5u  l=2u
xdelay_cap    delay  VSS    cap_cmim  w=19u  l=19u

* clears the ramp in power-down and while ready is low, so that every enable,
* also after a short off time, gets the whole delay
xdelay_clear  delay  hold   VSS  VSS  sg13_hv_nmos  w=1u   l=1u

* threshold inverter, near VDD/2; l=2u limits its current while delay ramps
xdelay_n  delay_b  delay  VSS  VSS  sg13_hv_nmos  w=1u  l=2u
xdelay_p  delay_b  delay  VDD  VDD  sg13_hv_pmos  w=3u  l=2u

* release gate, low only while enabled and the delay runs
* l=1u because VDD lies across it in power-down
xrelease_na  release      delay_b  release_mid  VSS  sg13_hv_nmos  w=1u  l=1u
xrelease_nb  release_mid  enable   VSS          VSS  sg13_hv_nmos  w=1u  l=1u
xrelease_pa  release      delay_b  VDD          VDD  sg13_hv_pmos  w=2u  l=1u
xrelease_pb  release      enable   VDD          VDD  sg13_hv_pmos  w=2u  l=1u

* Preset switch, wide so that the core's start-up current drops little across
* it. It is one switch gated by a NAND, because the node between two switches
* in series kept nine channel copies from a DC operating point.
xpreset  o1  release  out  VDD  sg13_hv_pmos  w=10u  l=1u  ng=2

* ==============================================================================
* Driver hold
* ==============================================================================

* drive is held at VSS from power-down until pbias turns the output source
* on. The preset closes at the edge, before the bias runs, and with its
* source off the follower would leave drive near threshold, so the driver
* would pull out down by up to 1.2 V.

* ready rises once a 1 Ib copy of pbias outruns a 0.2 Ib copy of nbias
xready_sense  ready  pbias     VDD  VDD  sg13_hv_pmos  w=10u  l=2u
xready_load   ready  nbias     VSS  VSS  sg13_hv_nmos  w=1u   l=2u
* holds ready low in power-down
xready_clear  ready  enable_b  VSS  VSS  sg13_hv_nmos  w=1u   l=1u

* hold inverter, high in power-down; l=1u for VDD across it there
xhold_n  hold  ready  VSS  VSS  sg13_hv_nmos  w=1u  l=1u
xhold_p  hold  ready  VDD  VDD  sg13_hv_pmos  w=2u  l=1u
xhold    drive  hold  VSS  VSS  sg13_hv_nmos  w=1u  l=1u

* wire loads
xwire_drive  drive  VSS  cparasitic  c=10f
xwire_delay  delay  VSS  cparasitic  c=10f

.ends stirail_out
