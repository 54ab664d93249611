Stirail common-mode and supply rejection at three common modes
* ==============================================================================
* reject.sp    Op-amp common-mode rejection and channel supply rejection
* ==============================================================================
* Six copies at vsense 0, each on its own supply. The cm copies carry AC 1 on
* the bus source, so v(out) is dOUT/dVcm; the ps copies carry it on the supply,
* so v(out) is dOUT/dVDD. The network is nominal, so the cm copies measure the
* op-amp's rejection (and the 10 Ohm of the REF source, about 106 dB).
*
* A DC operating point finds the running bias even with a broken start-up,
* so a transient first starts every copy from VDD = 0 with EN low, and a copy
* whose OUT then misses REF + 20 vsense misses its figure. The cm copies'
* load steps to 40 mV at 30 us in the transient alone, so that OUT's step
* marks a running loop for the mismatch record, where the offset moves OUT.
* Under mismatch the operating point can also find a railed output that the
* transient never reaches, so a copy whose OUT there is not the started
* level misses its figures as well.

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

* start from power-down, for the live check in benches/measure/reject.py
tran 10n 40u 0 50n
wrdata reject_start.dat v(out_cm_c0) v(xch_cm_c0.ref) v(xch_cm_c0.inp) v(xch_cm_c0.inn) v(out_cm_mid) v(xch_cm_mid.ref) v(xch_cm_mid.inp) v(xch_cm_mid.inn) v(out_cm_vdd) v(xch_cm_vdd.ref) v(xch_cm_vdd.inp) v(xch_cm_vdd.inn) v(out_ps_c0) v(xch_ps_c0.ref) v(xch_ps_c0.inp) v(xch_ps_c0.inn) v(out_ps_mid) v(xch_ps_mid.ref) v(xch_ps_mid.inp) v(xch_ps_mid.inn) v(out_ps_vdd) v(xch_ps_vdd.ref) v(xch_ps_vdd.inp) v(xch_ps_vdd.inn)

* operating point of the AC analysis, which must be the started state
op
wrdata reject_op.dat v(out_cm_c0) v(out_cm_mid) v(out_cm_vdd) v(out_ps_c0) v(out_ps_mid) v(out_ps_vdd)

* responses for benches/measure/reject.py
ac dec 1 1k 100k
wrdata reject.dat v(out_cm_c0) v(out_cm_mid) v(out_cm_vdd) v(out_ps_c0) v(out_ps_mid) v(out_ps_vdd)
.endc

.end
