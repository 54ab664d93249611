Stirail common-mode and supply rejection against frequency
* ==============================================================================
* reject_sweep.sp    Rejection from 10 Hz to 10 MHz, reject bench's circuit
* ==============================================================================
* The circuit of the reject bench, copy for copy, with its AC analysis swept
* at ten points a decade. The cm copies carry AC 1 on the bus source and the
* ps copies on the supply, and the network is nominal. Each copy starts from
* VDD = 0 with EN low, and the cm copies' load still steps to 40 mV at 30 us,
* so that the started state and the operating point are the reject bench's.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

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

.control
set wr_singlescale
set wr_vecnames
save out_cm_c0 out_cm_mid out_cm_vdd out_ps_c0 out_ps_mid out_ps_vdd
save xch_cm_c0.ref xch_cm_c0.inp xch_cm_c0.inn xch_cm_mid.ref xch_cm_mid.inp xch_cm_mid.inn xch_cm_vdd.ref xch_cm_vdd.inp xch_cm_vdd.inn
save xch_ps_c0.ref xch_ps_c0.inp xch_ps_c0.inn xch_ps_mid.ref xch_ps_mid.inp xch_ps_mid.inn xch_ps_vdd.ref xch_ps_vdd.inp xch_ps_vdd.inn

* start from power-down, for the live check in benches/measure/reject_sweep.py
tran 10n 40u 0 50n
wrdata reject_sweep_start.dat v(out_cm_c0) v(xch_cm_c0.ref) v(xch_cm_c0.inp) v(xch_cm_c0.inn) v(out_cm_mid) v(xch_cm_mid.ref) v(xch_cm_mid.inp) v(xch_cm_mid.inn) v(out_cm_vdd) v(xch_cm_vdd.ref) v(xch_cm_vdd.inp) v(xch_cm_vdd.inn) v(out_ps_c0) v(xch_ps_c0.ref) v(xch_ps_c0.inp) v(xch_ps_c0.inn) v(out_ps_mid) v(xch_ps_mid.ref) v(xch_ps_mid.inp) v(xch_ps_mid.inn) v(out_ps_vdd) v(xch_ps_vdd.ref) v(xch_ps_vdd.inp) v(xch_ps_vdd.inn)

* operating point of the AC analysis, which must be the started state
op
wrdata reject_sweep_op.dat v(out_cm_c0) v(out_cm_mid) v(out_cm_vdd) v(out_ps_c0) v(out_ps_mid) v(out_ps_vdd)

* responses for benches/measure/reject_sweep.py
ac dec 10 10 10meg
wrdata reject_sweep.dat v(out_cm_c0) v(out_cm_mid) v(out_cm_vdd) v(out_ps_c0) v(out_ps_mid) v(out_ps_vdd)
.endc

.end
