Stirail enabled supply current at three common modes
* ==============================================================================
* supply.sp    Enabled supply current, zero shunt drop
* ==============================================================================
* Each copy has its own supply source, so each current is its own. VDD ramps
* up from 0 V with EN low, EN rises at 5 us, and the current is averaged from
* 25 to 30 us.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply_c0  vdd_c0      0           pwl(0 0 1u 0 2u {vdd})
vsupply_mid vdd_mid     0           pwl(0 0 1u 0 2u {vdd})
vsupply_vdd vdd_vdd     0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           pulse(0 {vdd} 5u 10n 10n 100u 200u)

xch_c0      vdd_c0  out_c0  en_drive ref_source lp_c0  ln_c0       channel vcm=0
xch_mid     vdd_mid out_mid en_drive ref_source lp_mid ln_mid      channel vcm={vdd/2}
xch_vdd     vdd_vdd out_vdd en_drive ref_source lp_vdd ln_vdd      channel vcm={vdd}

iload_c0    ln_c0       lp_c0       0
iload_mid   ln_mid      lp_mid      0
iload_vdd   ln_vdd      lp_vdd      0

.control
save vsupply_c0#branch vsupply_mid#branch vsupply_vdd#branch
tran 10n 30u 0 50n

* currents for benches/measure/supply.py
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vsupply_c0) i(vsupply_mid) i(vsupply_vdd)
.endc

.end
