Stirail bias start and preset release after the enable edge
* ==============================================================================
* start.sp    Bias reference current after the EN edge
* ==============================================================================
* One channel at mid-rail with 40 mV across the shunt starts in power-down
* from a supply ramp, as in the enable bench. The reference current of the
* beta multiplier, the preset release and OUT are recorded from the EN edge at
* 5 us.

.include ../fixture.spice
.include ../../blocks/stirail.spice
.include ../../blocks/stirail_amp.spice

vsupply     vdd_node    0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           pulse(0 {vdd} 5u 10n 10n 100u 200u)

xch_mid     vdd_node out_mid en_drive ref_source load_p load_n  channel vcm={vdd/2}
* 4 A into 10 mOhm, vsense 40 mV
iload       load_n      load_p      4

* Ib sense, a copy of the bias's reference diode (xref_n, 5u/2u) with its
* drain held at nbias, because the drawn bias's devices cannot be probed
esense_ib       sense_ib        0       xch_mid.xdut.xamp.nbias  0       1
xsense_ib       sense_ib        xch_mid.xdut.xamp.nbias  0       0       sg13_hv_nmos    w=5u    l=2u

.control
set wr_singlescale
set wr_vecnames
save en_drive out_mid xch_mid.xdut.xamp.xout.release @n.xsense_ib.nsg13_hv_nmos[ids]
tran 10n 20u 0 20n
let ib = @n.xsense_ib.nsg13_hv_nmos[ids]
wrdata start.dat v(en_drive) v(out_mid) v(xch_mid.xdut.xamp.xout.release) ib
.endc

.end
