* ==============================================================================
* stirail_core.spice    Constant-gm rail-to-rail input with folded cascode
* ==============================================================================

.subckt stirail_core VDD VSS inp inn o1 nbias pbias ptop ncas pcas

* ==============================================================================
* Input pairs
* ==============================================================================

* main n pair, gm at 4Ib equal to the p pair's, two 1.7 um fingers, WL 41 um^2
* From Ib/2 to 2Ib a device's gm grows 2.26 times in the n pair and 2.0 times
* in the p pair (tt), so the n pair is narrower than the mobility ratio gives.
xn_inp          fold_top_out    inp     tail_n      VSS     sg13_hv_nmos    w=3.4u      l=12u       ng=2
xn_inn          fold_top_in     inn     tail_n      VSS     sg13_hv_nmos    w=3.4u      l=12u       ng=2

* main p pair, Vov 0.3 V at Ib/2, n-well on VDD
xp_inp          fold_bottom_out inp     tail_p      VDD     sg13_hv_pmos    w=14u       l=12u       ng=2
xp_inn          fold_bottom_in  inn     tail_p      VDD     sg13_hv_pmos    w=14u       l=12u       ng=2

* tails 4Ib
xtail_n         tail_n          nbias   VSS         VSS     sg13_hv_nmos    w=20u       l=2u        ng=4
xtail_p         tail_p          pbias   VDD         VDD     sg13_hv_pmos    w=40u       l=2u        ng=4

* ==============================================================================
* Current switches
* ==============================================================================

* Each switch device is three times its main device, in fingers of the same
* width. At 3Ib it then runs at the current density of the main pair at Ib,
* so the steering completes at the gate voltage where the main pair reaches
* its own current. Their drains are shorted, so they add no offset.

* extra n pair takes 3Ib from the p tail
xswitch_n_inp   tail_p          inp     switch_n    VSS     sg13_hv_nmos    w=10.2u     l=12u       ng=6
xswitch_n_inn   tail_p          inn     switch_n    VSS     sg13_hv_nmos    w=10.2u     l=12u       ng=6
xtail_switch_n  switch_n        nbias   VSS         VSS     sg13_hv_nmos    w=15u       l=2u        ng=3

* extra p pair feeds 3Ib into the n tail
xswitch_p_inp   tail_n          inp     switch_p    VDD     sg13_hv_pmos    w=42u       l=12u       ng=6
xswitch_p_inn   tail_n          inn     switch_p    VDD     sg13_hv_pmos    w=42u       l=12u       ng=6
xtail_switch_p  switch_p        pbias   VDD         VDD     sg13_hv_pmos    w=30u       l=2u        ng=3

* ==============================================================================
* Summing cascode
* ==============================================================================

* top sources 5Ib, 0.25 V on rppd, WL 500 um^2, VDSsat 0.15 to 0.23 V
* The degeneration resistors are wide, because rppd mismatch is set mostly by
* its width error (0.46% at 0.5 um against 0.09% at 2 um for the same value).
* 6 um by 460 um, drawn as four 115 um segments, gives about 0.03%.
xres_top_in     VDD             top_res_in      VSS     rppd    w=6u        l=460u
xres_top_out    VDD             top_res_out     VSS     rppd    w=6u        l=460u
xtop_in         fold_top_in     ptop    top_res_in  VDD     sg13_hv_pmos    w=100u      l=5u        ng=10
xtop_out        fold_top_out    ptop    top_res_out VDD     sg13_hv_pmos    w=100u      l=5u        ng=10

* p cascodes 3Ib to 5Ib
xcas_p_in       mirror          pcas    fold_top_in     VDD     sg13_hv_pmos    w=40u       l=0.5u      ng=4
xcas_p_out      o1              pcas    fold_top_out    VDD     sg13_hv_pmos    w=40u       l=0.5u      ng=4

* n cascodes 3Ib to 5Ib
xcas_n_in       mirror          ncas    fold_bottom_in  VSS     sg13_hv_nmos    w=40u       l=1u        ng=8
xcas_n_out      o1              ncas    fold_bottom_out VSS     sg13_hv_nmos    w=40u       l=1u        ng=8

* bottom mirror 5Ib, 0.19 V on rppd, WL 560 um^2
* More area widens the bandwidth at VDD against mid-rail, so WL 1120 um^2
* gave ratio_vdd 1.155 at tt on the schematic.
xmirror_in      fold_bottom_in  mirror  mirror_res_in   VSS     sg13_hv_nmos    w=80u       l=7u        ng=4
xmirror_out     fold_bottom_out mirror  mirror_res_out  VSS     sg13_hv_nmos    w=80u       l=7u        ng=4
xres_mirror_in  mirror_res_in   VSS     VSS     rppd    w=4u        l=230u
xres_mirror_out mirror_res_out  VSS     VSS     rppd    w=4u        l=230u

.ends stirail_core
