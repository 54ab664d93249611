Stirail closed-loop response at three common modes, vsense 0
* ==============================================================================
* closed.sp    Closed-loop bandwidth of the transistor channel
* ==============================================================================
* Three channel copies at shunt common modes 0, VDD/2 and VDD, each at
* vsense 0 (OUT at REF), the operating point of the model. As in the ac bench,
* a transient first starts every copy from VDD = 0 with EN low, and 100 A of
* AC load current into 10 mOhm makes v(out) the response itself.

.include ../fixture.spice
.include ../../blocks/stirail.spice
.include ../../blocks/stirail_amp.spice

vsupply     vdd_node    0  dc {vdd}  pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0  {vref}
ven         en_drive    0  dc {vdd}  pulse(0 {vdd} 5u 10n 10n 1 2)

xch_c0      vdd_node out_c0   en_drive ref_source lp_c0   ln_c0   channel vcm=0
xch_mid     vdd_node out_mid  en_drive ref_source lp_mid  ln_mid  channel vcm={vdd/2}
xch_vdd     vdd_node out_vdd  en_drive ref_source lp_vdd  ln_vdd  channel vcm={vdd}
iload_c0    ln_c0   lp_c0     dc 0  ac 100
iload_mid   ln_mid  lp_mid    dc 0  ac 100
iload_vdd   ln_vdd  lp_vdd    dc 0  ac 100

* A 1 TOhm shunt on every node keeps the AC operating point solvable at
* ss_cold, where nodes held only by off devices left the matrix singular.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save out_c0 out_mid out_vdd xch_c0.ref xch_c0.inp xch_c0.inn xch_mid.ref xch_mid.inp xch_mid.inn xch_vdd.ref xch_vdd.inp xch_vdd.inn

* start from power-down, for the live check
tran 10n 40u 0 50n
wrdata closed_start.dat v(out_c0) v(xch_c0.ref) v(xch_c0.inp) v(xch_c0.inn) v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn) v(out_vdd) v(xch_vdd.ref) v(xch_vdd.inp) v(xch_vdd.inn)

ac dec 100 100 100meg
wrdata closed.dat v(out_c0) v(out_mid) v(out_vdd)
.endc

.end
