Stirail common-mode and supply rejection against frequency
* ==============================================================================
* reject_sweep.sp    Rejection from 10 Hz to 10 MHz, reject bench's circuit
* ==============================================================================
* The reject bench's copies, with the same start and operating point, and
* their AC analysis swept at ten points a decade. The network is nominal.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

.include reject_copies.spice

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
