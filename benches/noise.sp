Stirail input-referred noise at mid-rail common mode
* ==============================================================================
* noise.sp    Output and input-referred noise, mid-rail, zero shunt drop
* ==============================================================================
* One channel copy at common mode VDD/2 with no load current. The load current
* source is the noise input, so inoise_spectrum is in A/sqrt(Hz) of load
* current, and 1 A into the 10 mOhm shunt is 10 mV of shunt drop.
*
* A DC operating point can find the beta multiplier dead, so a transient
* first starts the copy from VDD = 0 with EN low. The op, ac and noise runs
* then compute their own operating point, which is written out to be checked
* as well. The sources carry separate DC values for it.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0  dc {vdd}  pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0  {vref}
ven         en_drive    0  dc {vdd}  pulse(0 {vdd} 5u 10n 10n 1 2)

xch_mid     vdd_node out_mid en_drive ref_source lp_mid ln_mid channel vcm={vdd/2}
iload_mid   ln_mid   lp_mid  dc 0  ac 1

.control
set wr_singlescale
set wr_vecnames
save out_mid xch_mid.ref xch_mid.inp xch_mid.inn

* start from power-down
tran 10n 40u 0 50n
wrdata noise_start.dat v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn)

* operating point of the small-signal runs
op
wrdata noise_op.dat v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn)

* closed-loop response, for the integration band
ac dec 20 10 100meg
wrdata noise_ac.dat v(out_mid) v(xch_mid.inp) v(xch_mid.inn)

* spectra at OUT and referred to the load current; the save list above
* holds no noise vectors and would void the run, so it is cleared first
delete all
noise v(out_mid) iload_mid dec 20 10 100meg
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum inoise_spectrum
setplot noise2
print onoise_total
.endc

.end
