* ==============================================================================
* stirail_bias.spice    Beta-multiplier bias with start-up
* ==============================================================================

.subckt stirail_bias VDD VSS en en_b nbias pbias ptop ncas pcas

* ==============================================================================
* Beta multiplier
* ==============================================================================

* mirror pair, pbias unit
xref_p          pbias       pbias   VDD         VDD     sg13_hv_pmos    w=10u       l=2u
xmirror_p       nbias       pbias   VDD         VDD     sg13_hv_pmos    w=10u       l=2u

* nbias unit diode and 4x degenerated device
xref_n          nbias       nbias   VSS         VSS     sg13_hv_nmos    w=5u        l=2u
xbeta_n         pbias       nbias   beta_res    VSS     sg13_hv_nmos    w=20u       l=2u        ng=4

* 33 kOhm sets Ib = 2.5 uA at tt
xres_beta       beta_res    VSS     VSS         rppd    w=0.5u      l=65u

* ==============================================================================
* Start-up
* ==============================================================================

* The kick node is a one-shot. The rising edge of en couples it high through
* the capacitor, xstartup pulls pbias down, and the sense device discharges
* kick as soon as nbias rises. No static current flows once the bias runs.
xkick_cap       en          kick                        cap_cmim        w=10u       l=10u
xstartup        pbias       kick    VSS         VSS     sg13_hv_nmos    w=1u        l=1u
xkick_sense     kick        nbias   VSS         VSS     sg13_hv_nmos    w=10u       l=2u        ng=2
xkick_clear     kick        en_b    VSS         VSS     sg13_hv_nmos    w=1u        l=1u

* ==============================================================================
* Line branches
* ==============================================================================

* ptop, 1/5 replica of the top source
xres_ptop_1     VDD         ptop_r1 VSS         rppd    w=0.5u      l=38.5u
xres_ptop_2     ptop_r1     ptop_r2 VSS         rppd    w=0.5u      l=38.5u
xres_ptop_3     ptop_r2     ptop_r3 VSS         rppd    w=0.5u      l=38.5u
xres_ptop_4     ptop_r3     ptop_r4 VSS         rppd    w=0.5u      l=38.5u
xres_ptop_5     ptop_r4     ptop_res VSS        rppd    w=0.5u      l=38.5u
xptop_p         ptop        ptop    ptop_res    VDD     sg13_hv_pmos    w=5u        l=2.5u
xptop_n         ptop        nbias   VSS         VSS     sg13_hv_nmos    w=5u        l=2u

* ncas, Vgs + 0.75 V
xncas_p         ncas        pbias   VDD         VDD     sg13_hv_pmos    w=10u       l=2u
xncas_n         ncas        ncas    VSS         VSS     sg13_hv_nmos    w=1u        l=13u

* pcas, Vsg + 1.0 V
xpcas_n         pcas        nbias   VSS         VSS     sg13_hv_nmos    w=5u        l=2u
xpcas_p         pcas        pcas    VDD         VDD     sg13_hv_pmos    w=1u        l=5.5u

* ==============================================================================
* Power-down switches
* ==============================================================================

xoff_nbias      nbias       en_b    VSS         VSS     sg13_hv_nmos    w=1u        l=1u
xoff_ncas       ncas        en_b    VSS         VSS     sg13_hv_nmos    w=1u        l=1u
xoff_pbias      pbias       en      VDD         VDD     sg13_hv_pmos    w=2u        l=1u
xoff_ptop       ptop        en      VDD         VDD     sg13_hv_pmos    w=2u        l=1u
xoff_pcas       pcas        en      VDD         VDD     sg13_hv_pmos    w=2u        l=1u

* ==============================================================================
* Wire loads
* ==============================================================================

xwire_pbias     pbias       VSS     cparasitic  c=30f
xwire_nbias     nbias       VSS     cparasitic  c=30f
xwire_kick      kick        VSS     cparasitic  c=10f

.ends stirail_bias
