Stirail settling after the enable edge
* ==============================================================================
* enable.sp    Settling from power-down, 40 mV at mid-rail
* ==============================================================================
* VDD ramps up from 0 V with EN low, so the transient starts in a settled
* power-down. EN rises at 5 us, and the run ends just after 45 us, so that OUT
* 40 us after the edge is inside the data.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           pulse(0 {vdd} 5u 10n 10n 100u 200u)

xch_mid     vdd_node out_mid en_drive ref_source load_p load_n  channel vcm={vdd/2}

* 4 A into 10 mOhm, vsense 40 mV
iload       load_n      load_p      4

.control
save en_drive out_mid xch_mid.ref xch_mid.inp xch_mid.inn
tran 10n 45.2u 0 20n

* waveforms for benches/measure/enable.py
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(en_drive) v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn)
.endc

.end
