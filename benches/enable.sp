Stirail settling after the enable edge
* ==============================================================================
* enable.sp    Settling from power-down, 40 mV at mid-rail
* ==============================================================================
* VDD ramps up from 0 V with EN low, so the transient starts in a settled
* power-down. EN rises at 5 us. A second copy is enabled at 2 us, disabled at
* 13 us, once settled, and enabled again at 14 us, so that it starts after
* 1 us off. The run ends just after 54 us, so that OUT 40 us after the later
* edge is inside the data.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           pulse(0 {vdd} 5u 10n 10n 100u 200u)
ven_repeat  en_repeat   0           pwl(0 0 2u 0 2.01u {vdd} 13u {vdd} 13.01u 0 14u 0 14.01u {vdd})

xch_mid     vdd_node out_mid    en_drive  ref_source load_p        load_n         channel vcm={vdd/2}
xch_repeat  vdd_node out_repeat en_repeat ref_source load_p_repeat load_n_repeat  channel vcm={vdd/2}

* 4 A into 10 mOhm, vsense 40 mV
iload         load_n         load_p         4
iload_repeat  load_n_repeat  load_p_repeat  4

.control
save en_drive out_mid xch_mid.ref xch_mid.inp xch_mid.inn
save en_repeat out_repeat xch_repeat.ref xch_repeat.inp xch_repeat.inn
tran 10n 54.2u 0 20n

* waveforms for benches/measure/enable.py
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(en_drive) v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn) v(en_repeat) v(out_repeat) v(xch_repeat.ref) v(xch_repeat.inp) v(xch_repeat.inn)
.endc

.end
