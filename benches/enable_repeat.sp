Stirail settling after re-enable against the off time
* ==============================================================================
* enable_repeat.sp    Second enable edge after 1, 3, 10 and 30 us off
* ==============================================================================
* Four channel copies at mid-rail with 40 mV across the shunt, each with its
* own EN drive. VDD ramps up from 0 V with EN low as in the enable bench, EN
* rises at 5 us, falls at 35 us and rises again at 35 us plus the copy's off
* time. The last edge is at 65 us, and the run ends just after 40 us past it.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}

* EN drives, 10 ns edges
ven_off1    en_off1     0           pwl(0 0 5u 0 5.01u {vdd} 35u {vdd} 35.01u 0 36u 0 36.01u {vdd})
ven_off3    en_off3     0           pwl(0 0 5u 0 5.01u {vdd} 35u {vdd} 35.01u 0 38u 0 38.01u {vdd})
ven_off10   en_off10    0           pwl(0 0 5u 0 5.01u {vdd} 35u {vdd} 35.01u 0 45u 0 45.01u {vdd})
ven_off30   en_off30    0           pwl(0 0 5u 0 5.01u {vdd} 35u {vdd} 35.01u 0 65u 0 65.01u {vdd})

xch_off1    vdd_node out_off1  en_off1  ref_source lp_off1  ln_off1   channel vcm={vdd/2}
xch_off3    vdd_node out_off3  en_off3  ref_source lp_off3  ln_off3   channel vcm={vdd/2}
xch_off10   vdd_node out_off10 en_off10 ref_source lp_off10 ln_off10  channel vcm={vdd/2}
xch_off30   vdd_node out_off30 en_off30 ref_source lp_off30 ln_off30  channel vcm={vdd/2}

* 4 A into 10 mOhm, vsense 40 mV
iload_off1  ln_off1     lp_off1     4
iload_off3  ln_off3     lp_off3     4
iload_off10 ln_off10    lp_off10    4
iload_off30 ln_off30    lp_off30    4

.control
save en_off1 out_off1 xch_off1.ref xch_off1.inp xch_off1.inn
save en_off3 out_off3 xch_off3.ref xch_off3.inp xch_off3.inn
save en_off10 out_off10 xch_off10.ref xch_off10.inp xch_off10.inn
save en_off30 out_off30 xch_off30.ref xch_off30.inp xch_off30.inn
tran 10n 105.2u 0 20n

* waveforms for model/records.py
set wr_singlescale
set wr_vecnames
wrdata enable_repeat.dat v(en_off1) v(out_off1) v(xch_off1.ref) v(xch_off1.inp) v(xch_off1.inn)
+ v(en_off3) v(out_off3) v(xch_off3.ref) v(xch_off3.inp) v(xch_off3.inn)
+ v(en_off10) v(out_off10) v(xch_off10.ref) v(xch_off10.inp) v(xch_off10.inn)
+ v(en_off30) v(out_off30) v(xch_off30.ref) v(xch_off30.inp) v(xch_off30.inn)
.endc

.end
