Stirail start-up from supply ramps and an enable toggle
* ==============================================================================
* startup.sp    Supply current after power-up and re-enable
* ==============================================================================
* Every copy begins at VDD = 0, so the bias state comes from the transient
* alone and never from the operating point. A copy whose OUT leaves the live
* band in the last 5 us reads 0 uA, because the channel still draws tens of uA
* with the output stage's own bias dead. The shunt sits at 0 V with 40 mV
* across it, so a live OUT lies at 2.3 V, where the network draws current from
* OUT and only a running class-A source holds it. At zero drop the park
* switch, never released without the source, held OUT at REF and read as live.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vref_source     ref_source  0           {vref}

* ==============================================================================
* Fast ramp, 1 us
* ==============================================================================

vsupply_fast    vdd_fast    0           pwl(0 0  1u 0  2u {vdd})
ven_fast        en_fast     0           pwl(0 0  1u 0  2u {vdd})
xch_fast        vdd_fast    out_fast    en_fast     ref_source  lp_fast     ln_fast     channel vcm=0
* 4 A into 10 mOhm, vsense 40 mV
iload_fast      ln_fast     lp_fast     4

* ==============================================================================
* Slow ramp, 100 us
* ==============================================================================

vsupply_slow    vdd_slow    0           pwl(0 0  1u 0  101u {vdd})
ven_slow        en_slow     0           pwl(0 0  1u 0  101u {vdd})
xch_slow        vdd_slow    out_slow    en_slow     ref_source  lp_slow     ln_slow     channel vcm=0
iload_slow      ln_slow     lp_slow     4

* ==============================================================================
* Enable toggle
* ==============================================================================

* VDD comes up with EN low, because an operating point in power-down did not
* converge at ss_cold on 3.6 V.
vsupply_toggle  vdd_toggle  0           pwl(0 0  1u 0  2u {vdd})
ven_toggle      en_toggle   0           pwl(0 0  5u 0  5.01u {vdd}  40u {vdd}  40.01u 0  60u 0  60.01u {vdd})
xch_toggle      vdd_toggle  out_toggle  en_toggle   ref_source  lp_toggle   ln_toggle   channel vcm=0
iload_toggle    ln_toggle   lp_toggle   4

.control
save vsupply_fast#branch vsupply_slow#branch vsupply_toggle#branch
save out_fast out_slow out_toggle xch_fast.ref xch_slow.ref xch_toggle.ref
save xch_fast.inp xch_fast.inn xch_slow.inp xch_slow.inn xch_toggle.inp xch_toggle.inn
tran 20n 140u

* currents and outputs for benches/measure/startup.py
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vsupply_fast) i(vsupply_slow) i(vsupply_toggle) v(out_fast) v(xch_fast.ref) v(xch_fast.inp) v(xch_fast.inn) v(out_slow) v(xch_slow.ref) v(xch_slow.inp) v(xch_slow.inn) v(out_toggle) v(xch_toggle.ref) v(xch_toggle.inp) v(xch_toggle.inn)
.endc

.end
