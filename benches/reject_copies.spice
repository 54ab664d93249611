* ==============================================================================
* reject_copies.spice    Copies of the rejection benches, cm and ps
* ==============================================================================
* A deck that includes this file includes the fixture and the channel first.

vref_source ref_source  0  {vref}
ven         en_drive    0  dc {vdd}  pulse(0 {vdd} 5u 10n 10n 1 2)

* common-mode drive
vsupply_cm_c0   vdd_cm_c0   0  dc {vdd}        pwl(0 0 1u 0 2u {vdd})
vsupply_cm_mid  vdd_cm_mid  0  dc {vdd}        pwl(0 0 1u 0 2u {vdd})
vsupply_cm_vdd  vdd_cm_vdd  0  dc {vdd}        pwl(0 0 1u 0 2u {vdd})
vbus_cm_c0      bus_cm_c0   0  dc 0        ac 1
vbus_cm_mid     bus_cm_mid  0  dc {vdd/2}  ac 1
vbus_cm_vdd     bus_cm_vdd  0  dc {vdd}    ac 1

xch_cm_c0   vdd_cm_c0  out_cm_c0  en_drive ref_source bus_cm_c0  lp_cm_c0  ln_cm_c0  channel_bus
xch_cm_mid  vdd_cm_mid out_cm_mid en_drive ref_source bus_cm_mid lp_cm_mid ln_cm_mid channel_bus
xch_cm_vdd  vdd_cm_vdd out_cm_vdd en_drive ref_source bus_cm_vdd lp_cm_vdd ln_cm_vdd channel_bus
iload_cm_c0     ln_cm_c0    lp_cm_c0   dc 0  pwl(0 0 30u 0 30.1u 4)
iload_cm_mid    ln_cm_mid   lp_cm_mid  dc 0  pwl(0 0 30u 0 30.1u 4)
iload_cm_vdd    ln_cm_vdd   lp_cm_vdd  dc 0  pwl(0 0 30u 0 30.1u 4)

* supply drive
vsupply_ps_c0   vdd_ps_c0   0  dc {vdd} ac 1  pwl(0 0 1u 0 2u {vdd})
vsupply_ps_mid  vdd_ps_mid  0  dc {vdd} ac 1  pwl(0 0 1u 0 2u {vdd})
vsupply_ps_vdd  vdd_ps_vdd  0  dc {vdd} ac 1  pwl(0 0 1u 0 2u {vdd})

xch_ps_c0   vdd_ps_c0  out_ps_c0  en_drive ref_source lp_ps_c0  ln_ps_c0  channel vcm=0
xch_ps_mid  vdd_ps_mid out_ps_mid en_drive ref_source lp_ps_mid ln_ps_mid channel vcm={vdd/2}
xch_ps_vdd  vdd_ps_vdd out_ps_vdd en_drive ref_source lp_ps_vdd ln_ps_vdd channel vcm={vdd}

* A 1 TOhm shunt on every node keeps the AC operating point solvable at
* ss_cold, where nodes held only by off devices left the matrix singular.
.option rshunt=1e12
