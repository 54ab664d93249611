Stirail op-amp open-loop gain with its load, mid-rail common mode
* ==============================================================================
* openloop.sp    Open-loop gain of core and output stage
* ==============================================================================
* The op-amp drives the rsil network and 10 pF as in the channel. Its DC loop
* closes through a 1 GOhm and 1 F servo, whose pole lies near 1e-10 Hz, so
* the AC response is open-loop from 1 mHz up.

.include ../../blocks/stirail_amp.spice

.param vcm_shunt = {vdd/2}
.param vcm_amp   = {(20*vcm_shunt + vref)/21}

vsupply         vdd_node    0           {vdd}
vref_source     ref_source  0           {vref}
ven             en_drive    0           {vdd}
ren             en_drive    en_pin      1k

xamp            vdd_node 0 inp inn out ref_source en_pin        stirail_amp

* ==============================================================================
* Inputs and DC servo
* ==============================================================================

vcommon         common      0           dc {vcm_amp}
vdrive_p        inp         common      dc 0                    ac 0.5
vshift          inn         out_dc      dc {vcm_amp - vref}     ac 0.5 180
rservo          out         out_dc      1g
cservo          out_dc      0           1

* ==============================================================================
* Load
* ==============================================================================

* the network from OUT to the shunt at its common mode, and the 10 pF
vshunt          shunt       0           {vcm_shunt}
xload_net       shunt shunt ref_source out load_xp load_xn 0    stirail_rnet
cload           out         0           10p

* Ib sense, a copy of the bias's reference diode (xref_n, 5u/2u) with its
* drain held at nbias, because the drawn bias's devices cannot be probed
esense_ib       sense_ib        0       xamp.nbias  0       1
xsense_ib       sense_ib        xamp.nbias  0       0       sg13_hv_nmos    w=5u    l=2u

* A 1 TOhm shunt on every node gives the operating point where a faulted
* core left OUT at VSS without it (ss_cold and ff_hot).
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save ref_source out xamp.o1
save @n.xsense_ib.nsg13_hv_nmos[ids]

op
let ib = @n.xsense_ib.nsg13_hv_nmos[ids]
wrdata openloop_op.dat v(ref_source) v(out) v(xamp.o1) ib

ac dec 20 1m 1g
wrdata openloop.dat v(out)
.endc

.end
