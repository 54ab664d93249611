Stirail start-up from supply ramps and an enable toggle
* ==============================================================================
* startup.sp    Supply current after power-up and re-enable
* ==============================================================================
* Every copy begins at VDD = 0 or in a settled power-down, so the bias state
* comes from the transient alone and never from the operating point.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vref_source     ref_source  0           {vref}

* ==============================================================================
* Fast ramp, 1 us
* ==============================================================================

vsupply_fast    vdd_fast    0           pwl(0 0  1u 0  2u {vdd})
ven_fast        en_fast     0           pwl(0 0  1u 0  2u {vdd})
xch_fast        vdd_fast    out_fast    en_fast     ref_source  lp_fast     ln_fast     channel vcm={vdd/2}

* ==============================================================================
* Slow ramp, 100 us
* ==============================================================================

vsupply_slow    vdd_slow    0           pwl(0 0  1u 0  101u {vdd})
ven_slow        en_slow     0           pwl(0 0  1u 0  101u {vdd})
xch_slow        vdd_slow    out_slow    en_slow     ref_source  lp_slow     ln_slow     channel vcm={vdd/2}

* ==============================================================================
* Enable toggle
* ==============================================================================

* VDD comes up with EN low, because an operating point in power-down did not
* converge at ss_cold on 3.6 V.
vsupply_toggle  vdd_toggle  0           pwl(0 0  1u 0  2u {vdd})
ven_toggle      en_toggle   0           pwl(0 0  5u 0  5.01u {vdd}  40u {vdd}  40.01u 0  60u 0  60.01u {vdd})
xch_toggle      vdd_toggle  out_toggle  en_toggle   ref_source  lp_toggle   ln_toggle   channel vcm={vdd/2}

.control
save vsupply_fast#branch vsupply_slow#branch vsupply_toggle#branch
tran 20n 140u

* currents for benches/measure/startup.py
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vsupply_fast) i(vsupply_slow) i(vsupply_toggle)
.endc

.end
