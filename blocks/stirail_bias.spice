* ==============================================================================
* stirail_bias.spice    Beta-multiplier bias with start-up
* ==============================================================================

.subckt stirail_bias VDD VSS enable enable_b nbias pbias ptop ncas pcas

* ==============================================================================
* Beta multiplier
* ==============================================================================

* mirror pair, pbias unit
xref_p     pbias  pbias  VDD  VDD  sg13_hv_pmos  w=10u  l=2u
xmirror_p  nbias  pbias  VDD  VDD  sg13_hv_pmos  w=10u  l=2u

* nbias unit diode and 4x degenerated device
xref_n   nbias  nbias  VSS       VSS  sg13_hv_nmos  w=5u   l=2u
xbeta_n  pbias  nbias  beta_res  VSS  sg13_hv_nmos  w=20u  l=2u  ng=4

* 33 kOhm sets Ib = 2.5 uA at tt
xres_beta  beta_res  VSS  VSS  rppd  w=0.5u  l=65u

* ==============================================================================
* Start-up
* ==============================================================================

* The start-up is static, so a DC operating point needs it as well. The load
* holds start high while nbias is dead, and xstartup then pulls pbias down.

* The long load keeps its gate on VSS and enable_b drives a small switch
* above it. On the long gate, enable_b lifted start above VDD when a dead
* bias was disabled, and a switch below the load let the charged channel
* lift start at once on every enable. 0.5u x 200u gives about 0.25 uA.
xstart_load    start      VSS       start_top  VDD  sg13_hv_pmos  w=0.5u  l=200u
* load switch, l=1u for VDD across it in power-down
xstart_switch  start_top  enable_b  VDD        VDD  sg13_hv_pmos  w=1u    l=1u
* 2 Ib unit, so start sits near VSS once the bias runs
xstart_sense   start      nbias     VSS        VSS  sg13_hv_nmos  w=10u   l=2u    ng=2
* holds start low in power-down
xstart_clear   start      enable_b  VSS        VSS  sg13_hv_nmos  w=1u    l=1u
* w=1.25u pulls pbias down fast enough that nbias runs soon after ready. At
* w=1u the driver, freed at ready, pulled OUT down by 256 mV at ff_hot while
* nbias still lagged, and wider devices raise the start-up pulse that OUT
* shows at ss_cold. l=1u because VDD lies across it in power-down.
xstartup       pbias      start     VSS        VSS  sg13_hv_nmos  w=1.25u l=1u

* ==============================================================================
* Line branches
* ==============================================================================

* ptop, 3/10 replica of a top source and its rppd
* 1.5 Ib rather than Ib, because the line drives 1000 um^2 of top-source
* gate. At Ib it settled so slowly after the enable edge that the preset let
* go first, and OUT dipped by 312 mV at ff_hot. At 2 Ib OUT overshot by
* 250 mV at ff, -40 C and 3.0 V.
xres_ptop_1  VDD      ptop_r1   VSS       rppd  w=0.5u        l=25.67u
xres_ptop_2  ptop_r1  ptop_r2   VSS       rppd  w=0.5u        l=25.67u
xres_ptop_3  ptop_r2  ptop_r3   VSS       rppd  w=0.5u        l=25.67u
xres_ptop_4  ptop_r3  ptop_r4   VSS       rppd  w=0.5u        l=25.67u
xres_ptop_5  ptop_r4  ptop_res  VSS       rppd  w=0.5u        l=25.67u
xptop_p      ptop     ptop      ptop_res  VDD   sg13_hv_pmos  w=30u    l=5u
xptop_n      ptop     nbias     VSS       VSS   sg13_hv_nmos  w=7.5u   l=2u

* ptop boost, 2 Ib more pull-down after the enable edge until ptop_low
* rises, at about 0.2 V above its final level. The 1000 um^2 of top-source
* gate otherwise holds the n pair off at a VDD common mode for about 1 us.
xptop_sense    ptop_low    ptop        VDD         VDD  sg13_hv_pmos  w=8u    l=5u
xptop_sink     ptop_low    nbias       VSS         VSS  sg13_hv_nmos  w=1.5u  l=2u
xptop_clear    ptop_low    enable_b    VSS         VSS  sg13_hv_nmos  w=1u    l=1u
xboost_n       ptop_boost  ptop_low    VSS         VSS  sg13_hv_nmos  w=1u    l=1u
xboost_p       ptop_boost  ptop_low    VDD         VDD  sg13_hv_pmos  w=2u    l=1u
xboost         ptop        nbias       boost_mid   VSS  sg13_hv_nmos  w=10u   l=2u
xboost_switch  boost_mid   ptop_boost  VSS         VSS  sg13_hv_nmos  w=2u    l=1u

* ncas, Vgs + 0.75 V
xncas_p  ncas  pbias  VDD  VDD  sg13_hv_pmos  w=10u  l=2u
xncas_n  ncas  ncas   VSS  VSS  sg13_hv_nmos  w=1u   l=13u

* pcas, a 1/5 replica of a top source with 8/5 of its rppd
* pcas sits 3/5 of the top-source drop below ptop, so the fold node follows
* the top sources' own drop over the corners, and they keep 0.09 to 0.15 V
* over VDSsat while the n pair gets the rest at a VDD common mode.
xres_pcas_1  VDD      pcas_r1   VSS  rppd  w=0.5u  l=38.5u
xres_pcas_2  pcas_r1  pcas_r2   VSS  rppd  w=0.5u  l=38.5u
xres_pcas_3  pcas_r2  pcas_r3   VSS  rppd  w=0.5u  l=38.5u
xres_pcas_4  pcas_r3  pcas_r4   VSS  rppd  w=0.5u  l=38.5u
xres_pcas_5  pcas_r4  pcas_r5   VSS  rppd  w=0.5u  l=38.5u
xres_pcas_6  pcas_r5  pcas_r6   VSS  rppd  w=0.5u  l=38.5u
xres_pcas_7  pcas_r6  pcas_r7   VSS  rppd  w=0.5u  l=38.5u
xres_pcas_8  pcas_r7  pcas_res  VSS  rppd  w=0.5u  l=38.5u
xpcas_p  pcas  pcas   pcas_res  VDD  sg13_hv_pmos  w=20u  l=5u
xpcas_n  pcas  nbias  VSS  VSS  sg13_hv_nmos  w=5u  l=2u

* ==============================================================================
* Power-down switches
* ==============================================================================

xoff_nbias  nbias  enable_b  VSS  VSS  sg13_hv_nmos  w=1u  l=1u
xoff_ncas   ncas   enable_b  VSS  VSS  sg13_hv_nmos  w=1u  l=1u
xoff_pbias  pbias  enable    VDD  VDD  sg13_hv_pmos  w=2u  l=1u
xoff_ptop   ptop   enable    VDD  VDD  sg13_hv_pmos  w=2u  l=1u
xoff_pcas   pcas   enable    VDD  VDD  sg13_hv_pmos  w=2u  l=1u

.ends stirail_bias
