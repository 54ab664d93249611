Stirail settling after the enable edge, common mode VDD
* ==============================================================================
* enable_vdd.sp    Enable edge at common mode VDD, both drops
* ==============================================================================
* Each copy has its own supply source, so each current is its own. VDD ramps
* up from 0 V with EN low, so the transient starts in power-down. The core's
* undriven bottom-mirror gate is then still near 0 V, not at the level that a
* long power-down leaves. Copies first and first_minus are enabled at 5 us.
* Copies repeat and repeat_minus are enabled at 2 us, disabled at 13 us, once
* settled, and enabled again at 14 us, so that they start after 1 us off. The
* minus copies carry the load current reversed. The run ends just after 54 us,
* so that OUT 40 us after the later edge is inside the data.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

* supplies and reference
vsupply_first        vdd_first         0  pwl(0 0 1u 0 2u {vdd})
vsupply_repeat       vdd_repeat        0  pwl(0 0 1u 0 2u {vdd})
vsupply_first_minus  vdd_first_minus   0  pwl(0 0 1u 0 2u {vdd})
vsupply_repeat_minus vdd_repeat_minus  0  pwl(0 0 1u 0 2u {vdd})
vref_source          ref_source        0  {vref}

* EN drives, 10 ns edges
ven                  en_drive          0  pulse(0 {vdd} 5u 10n 10n 100u 200u)
ven_repeat           en_repeat         0  pwl(0 0 2u 0 2.01u {vdd} 13u {vdd} 13.01u 0 14u 0 14.01u {vdd})

xch_first         vdd_first        out_first        en_drive  ref_source lp_first        ln_first        channel vcm={vdd}
xch_repeat        vdd_repeat       out_repeat       en_repeat ref_source lp_repeat       ln_repeat       channel vcm={vdd}
xch_first_minus   vdd_first_minus  out_first_minus  en_drive  ref_source lp_first_minus  ln_first_minus  channel vcm={vdd}
xch_repeat_minus  vdd_repeat_minus out_repeat_minus en_repeat ref_source lp_repeat_minus ln_repeat_minus channel vcm={vdd}

* 4 A into 10 mOhm, vsense 40 mV, and -40 mV in the minus copies
iload_first          ln_first          lp_first          4
iload_repeat         ln_repeat         lp_repeat         4
iload_first_minus    ln_first_minus    lp_first_minus    -4
iload_repeat_minus   ln_repeat_minus   lp_repeat_minus   -4

.control
save en_drive en_repeat
save out_first xch_first.ref xch_first.inp xch_first.inn vsupply_first#branch
save out_repeat xch_repeat.ref xch_repeat.inp xch_repeat.inn vsupply_repeat#branch
save out_first_minus xch_first_minus.ref xch_first_minus.inp xch_first_minus.inn vsupply_first_minus#branch
save out_repeat_minus xch_repeat_minus.ref xch_repeat_minus.inp xch_repeat_minus.inn vsupply_repeat_minus#branch
tran 10n 54.2u 0 20n

* waveforms for benches/measure/enable.py
set wr_singlescale
set wr_vecnames
wrdata enable_vdd.dat v(en_drive) v(en_repeat)
+ v(out_first) v(xch_first.ref) v(xch_first.inp) v(xch_first.inn) i(vsupply_first)
+ v(out_repeat) v(xch_repeat.ref) v(xch_repeat.inp) v(xch_repeat.inn) i(vsupply_repeat)
+ v(out_first_minus) v(xch_first_minus.ref) v(xch_first_minus.inp) v(xch_first_minus.inn) i(vsupply_first_minus)
+ v(out_repeat_minus) v(xch_repeat_minus.ref) v(xch_repeat_minus.inp) v(xch_repeat_minus.inn) i(vsupply_repeat_minus)
.endc

.end
