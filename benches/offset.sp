Stirail input-referred offset at mid-rail and VDD common mode
* ==============================================================================
* offset.sp    Offset and step check, one mismatch sample
* ==============================================================================
* VDD ramps up from 0 V with EN low, EN rises at 5 us, and vsense is 0 until
* 30 us. It then steps to 30 mV, and OUT is read again at 40 us. The step
* proves that the channel amplifies, because a dead or railed channel gives
* the same offset in every sample.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           pulse(0 {vdd} 5u 10n 10n 100u 200u)

xch_mid     vdd_node out_mid en_drive ref_source lp_mid ln_mid      channel vcm={vdd/2}
xch_vdd     vdd_node out_vdd en_drive ref_source lp_vdd ln_vdd      channel vcm={vdd}

* 3 A into 10 mOhm at 30 us, vsense 30 mV
iload_mid   ln_mid      lp_mid      pwl(0 0 30u 0 30.01u 3)
iload_vdd   ln_vdd      lp_vdd      pwl(0 0 30u 0 30.01u 3)

.control
save out_mid out_vdd xch_mid.ref xch_vdd.ref xch_mid.inp xch_mid.inn xch_vdd.inp xch_vdd.inn
tran 10n 40u 0 50n

* waveforms for benches/measure/offset.py
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn) v(out_vdd) v(xch_vdd.ref) v(xch_vdd.inp) v(xch_vdd.inn)
.endc

.end
