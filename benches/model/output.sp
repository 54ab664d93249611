Stirail output stage transconductance and output admittance with its load
* ==============================================================================
* output.sp    Output stage gm and load at OUT = REF
* ==============================================================================
* The op-amp leaves are placed one by one, so that o1 can be driven. The core
* sets the DC operating point as in the channel, and the 1 F capacitors hold
* o1 and OUT for AC. First o1 is driven with OUT held (gm2), then OUT is
* driven by a current with o1 held (its admittance with the 10 pF and network).

.param vcm_shunt = {vdd/2}
.param vcm_amp   = {(20*vcm_shunt + vref)/21}

vsupply         vdd_node    0           {vdd}
vref_source     ref_source  0           {vref}
ven             en_drive    0           {vdd}
ren             en_drive    en_pin      1k

* ==============================================================================
* Op-amp leaves
* ==============================================================================

xen     vdd_node 0 en_pin en en_b                               stirail_en
xbias   vdd_node 0 en en_b nbias pbias ptop ncas pcas           stirail_bias
xcore   vdd_node 0 inp inn o1_core nbias pbias ptop ncas pcas   stirail_core
xout    vdd_node 0 o1 out ref_source nbias pbias en_b           stirail_out

* ==============================================================================
* DC loop and AC drives
* ==============================================================================

vcommon         common      0           dc {vcm_amp}
vdrive_p        inp         common      dc 0
vshift          inn         out         dc {vcm_amp - vref}

* o1 drive, in series with the core output, which the 1 F holds for AC
vdrive_o1       o1          o1_core     dc 0        ac 1
chold_o1        o1_core     0           1

* OUT short for AC, then opened for the current drive
vprobe_out      out         out_hold    dc 0
chold_out       out_hold    0           1
idrive_out      0           out         dc 0        ac 0

* ==============================================================================
* Load
* ==============================================================================

vshunt          shunt       0           {vcm_shunt}
xload_net       shunt shunt ref_source out load_xp load_xn 0    stirail_rnet
cload           out         0           10p

* Ib sense, a copy of the bias's reference diode (xref_n, 5u/2u) with its
* drain held at nbias, because the drawn bias's devices cannot be probed
esense_ib       sense_ib        0       nbias  0       1
xsense_ib       sense_ib        nbias  0       0       sg13_hv_nmos    w=5u    l=2u

* A 1 TOhm shunt on every node gives the operating point where a faulted
* core left OUT at VSS without it (ss_cold and ff_hot).
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save ref_source out o1 vprobe_out#branch
save @n.xsense_ib.nsg13_hv_nmos[ids]

op
let ib = @n.xsense_ib.nsg13_hv_nmos[ids]
wrdata output_op.dat v(ref_source) v(out) v(o1) ib

* transconductance, o1 driven and OUT held
ac dec 10 1k 100meg
wrdata output_gm.dat vprobe_out#branch

* admittance, o1 held and OUT driven
alter chold_out = 1e-18
alter vdrive_o1 acmag = 0
alter idrive_out acmag = 1
ac dec 10 1k 100meg
wrdata output_admittance.dat v(out)
.endc

.end
