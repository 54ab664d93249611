Stirail driver current at the top of the output range
* ==============================================================================
* driver.sp    Output driver's current at OUT = 2.7 V
* ==============================================================================
* Runs on the schematic, because an extracted output stage has no device to
* probe. Each common mode holds a +60 mV drop (6 A), where R2 takes the most
* of the source's current, and the driver's current is read at 29.9 us.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice
.include ../blocks/stirail_rnet.spice
.include ../blocks/stirail_bias.spice
.include ../blocks/stirail_core.spice
.include ../blocks/stirail_out.spice
.include ../blocks/stirail_en.spice

vsupply     vdd_node    0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           pulse(0 {vdd} 5u 10n 10n 100u 200u)

xch_c0      vdd_node out_c0  en_drive ref_source lp_c0  ln_c0       channel vcm=0
xch_mid     vdd_node out_mid en_drive ref_source lp_mid ln_mid      channel vcm={vdd/2}
xch_vdd     vdd_node out_vdd en_drive ref_source lp_vdd ln_vdd      channel vcm={vdd}

iload_c0    ln_c0       lp_c0       6
iload_mid   ln_mid      lp_mid      6
iload_vdd   ln_vdd      lp_vdd      6

.control
save out_c0 out_mid out_vdd xch_c0.ref xch_mid.ref xch_vdd.ref
save xch_c0.inp xch_c0.inn xch_mid.inp xch_mid.inn xch_vdd.inp xch_vdd.inn
save @n.xch_c0.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids]
save @n.xch_mid.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids]
save @n.xch_vdd.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids]
tran 10n 30u 0 50n

* waveforms for benches/measure/driver.py
set wr_singlescale
set wr_vecnames
wrdata driver.dat v(out_c0) v(xch_c0.ref) v(xch_c0.inp) v(xch_c0.inn) @n.xch_c0.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids] v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn) @n.xch_mid.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids] v(out_vdd) v(xch_vdd.ref) v(xch_vdd.inp) v(xch_vdd.inn) @n.xch_vdd.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids]
.endc

.end
