Stirail recovery from a common-mode step of the shunt
* ==============================================================================
* cmstep.sp    Shunt common mode stepped 0 to VDD and back, 40 mV drop
* ==============================================================================
* VDD ramps up from 0 V with EN low, and EN rises at 5 us. The bus source
* steps the shunt's common mode from 0 to VDD at 25 us and back at 45 us,
* each edge 100 ns, through its 0.1 Ohm and the 1 Ohm sense traces.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0  pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0  {vref}
ven         en_drive    0  pulse(0 {vdd} 5u 10n 10n 100u 200u)
vbus        bus         0  pwl(0 0 25u 0 25.1u {vdd} 45u {vdd} 45.1u 0)

xch_step    vdd_node out_step en_drive ref_source bus load_p load_n channel_bus

* 4 A into 10 mOhm, vsense 40 mV
iload       load_n      load_p  4

.control
save bus out_step xch_step.ref xch_step.inp xch_step.inn
tran 10n 65u 0 20n

* waveforms for benches/measure/cmstep.py
set wr_singlescale
set wr_vecnames
wrdata cmstep.dat v(bus) v(out_step) v(xch_step.ref) v(xch_step.inp) v(xch_step.inn)
.endc

.end
