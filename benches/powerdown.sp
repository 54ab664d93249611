Stirail power-down supply current at three common modes
* ==============================================================================
* powerdown.sp    Power-down supply current, EN low
* ==============================================================================
* Each copy has its own supply source. The shunt-side resistor current flows
* from the shunt and REF sources, so the supply sources carry only the
* channel's own leakage. VDD ramps up from 0 V with EN held low, and the
* current is averaged from 20 to 30 us.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply_c0  vdd_c0      0           pwl(0 0 1u 0 2u {vdd})
vsupply_mid vdd_mid     0           pwl(0 0 1u 0 2u {vdd})
vsupply_vdd vdd_vdd     0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           0

xch_c0      vdd_c0  out_c0  en_drive ref_source lp_c0  ln_c0       channel vcm=0
xch_mid     vdd_mid out_mid en_drive ref_source lp_mid ln_mid      channel vcm={vdd/2}
xch_vdd     vdd_vdd out_vdd en_drive ref_source lp_vdd ln_vdd      channel vcm={vdd}

iload_c0    ln_c0       lp_c0       0
iload_mid   ln_mid      lp_mid      0
iload_vdd   ln_vdd      lp_vdd      0

.control
save vsupply_c0#branch vsupply_mid#branch vsupply_vdd#branch
tran 10n 30u 0 100n

* currents for benches/measure/powerdown.py
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat i(vsupply_c0) i(vsupply_mid) i(vsupply_vdd)
.endc

.end
