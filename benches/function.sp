Stirail transfer at three common modes
* ==============================================================================
* function.sp    OUT against the shunt drop, five steps
* ==============================================================================
* VDD ramps up from 0 V with EN low, so the transient starts in a settled
* power-down, and EN rises at 5 us. The load current steps through -6, -3, 0,
* 3 and 6 A (vsense -60 to +60 mV), holding each for 15 us from 5 us on. OUT
* is read at the end of each hold.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

* leaves, for a configuration that lists only the drawn core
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

* load current steps, 10 ns edges
iload_c0    ln_c0       lp_c0       pwl(0 -6 20u -6 20.01u -3 35u -3 35.01u 0 50u 0 50.01u 3 65u 3 65.01u 6)
iload_mid   ln_mid      lp_mid      pwl(0 -6 20u -6 20.01u -3 35u -3 35.01u 0 50u 0 50.01u 3 65u 3 65.01u 6)
iload_vdd   ln_vdd      lp_vdd      pwl(0 -6 20u -6 20.01u -3 35u -3 35.01u 0 50u 0 50.01u 3 65u 3 65.01u 6)

.control
save out_c0 out_mid out_vdd xch_c0.ref xch_mid.ref xch_vdd.ref
save xch_c0.inp xch_c0.inn xch_mid.inp xch_mid.inn xch_vdd.inp xch_vdd.inn
tran 10n 80u 0 50n

* waveforms for benches/measure/function.py
set wr_singlescale
set wr_vecnames
wrdata function.dat v(out_c0) v(xch_c0.ref) v(xch_c0.inp) v(xch_c0.inn) v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn) v(out_vdd) v(xch_vdd.ref) v(xch_vdd.inp) v(xch_vdd.inn)
.endc

.end
