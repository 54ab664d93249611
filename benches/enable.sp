Stirail settling after the enable edge
* ==============================================================================
* enable.sp    Enable edge at mid-rail, both shunt drops
* ==============================================================================
* Each copy has its own supply source, so each current is its own. VDD ramps
* up from 0 V with EN low, so the transient starts in power-down. The core's
* undriven bottom-mirror gate is then still near 0 V, not at the level that a
* long power-down leaves. Copies mid and mid_minus are enabled at 5 us. Copies
* repeat and repeat_minus are enabled at 2 us, disabled at 13 us, once
* settled, and enabled again at 14 us, so that they start after 1 us off. The
* minus copies carry the load current reversed. The run ends just after 54 us,
* so that OUT 40 us after the later edge is inside the data.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

* supplies and reference
vsupply_mid          vdd_mid           0  pwl(0 0 1u 0 2u {vdd})
vsupply_repeat       vdd_repeat        0  pwl(0 0 1u 0 2u {vdd})
vsupply_mid_minus    vdd_mid_minus     0  pwl(0 0 1u 0 2u {vdd})
vsupply_repeat_minus vdd_repeat_minus  0  pwl(0 0 1u 0 2u {vdd})
vref_source          ref_source        0  {vref}

* EN drives, 10 ns edges
ven                  en_drive          0  pulse(0 {vdd} 5u 10n 10n 100u 200u)
ven_repeat           en_repeat         0  pwl(0 0 2u 0 2.01u {vdd} 13u {vdd} 13.01u 0 14u 0 14.01u {vdd})

xch_mid           vdd_mid          out_mid          en_drive  ref_source lp_mid          ln_mid          channel vcm={vdd/2}
xch_repeat        vdd_repeat       out_repeat       en_repeat ref_source lp_repeat       ln_repeat       channel vcm={vdd/2}
xch_mid_minus     vdd_mid_minus    out_mid_minus    en_drive  ref_source lp_mid_minus    ln_mid_minus    channel vcm={vdd/2}
xch_repeat_minus  vdd_repeat_minus out_repeat_minus en_repeat ref_source lp_repeat_minus ln_repeat_minus channel vcm={vdd/2}

* 4 A into 10 mOhm, vsense 40 mV, and -40 mV in the minus copies
iload_mid            ln_mid            lp_mid            4
iload_repeat         ln_repeat         lp_repeat         4
iload_mid_minus      ln_mid_minus      lp_mid_minus      -4
iload_repeat_minus   ln_repeat_minus   lp_repeat_minus   -4

.control
save en_drive en_repeat
save out_mid xch_mid.ref xch_mid.inp xch_mid.inn vsupply_mid#branch
save out_repeat xch_repeat.ref xch_repeat.inp xch_repeat.inn vsupply_repeat#branch
save out_mid_minus xch_mid_minus.ref xch_mid_minus.inp xch_mid_minus.inn vsupply_mid_minus#branch
save out_repeat_minus xch_repeat_minus.ref xch_repeat_minus.inp xch_repeat_minus.inn vsupply_repeat_minus#branch
tran 10n 54.2u 0 20n

* waveforms for benches/measure/enable.py
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(en_drive) v(en_repeat)
+ v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn) i(vsupply_mid)
+ v(out_repeat) v(xch_repeat.ref) v(xch_repeat.inp) v(xch_repeat.inn) i(vsupply_repeat)
+ v(out_mid_minus) v(xch_mid_minus.ref) v(xch_mid_minus.inp) v(xch_mid_minus.inn) i(vsupply_mid_minus)
+ v(out_repeat_minus) v(xch_repeat_minus.ref) v(xch_repeat_minus.inp) v(xch_repeat_minus.inn) i(vsupply_repeat_minus)
.endc

.end
