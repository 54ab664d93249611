Stirail closed-loop bandwidth at three common modes and three output levels
* ==============================================================================
* ac.sp    Closed-loop bandwidth and common-mode ratios
* ==============================================================================
* Nine channel copies: shunt common modes 0, VDD/2 and VDD, each at vsense of
* -60, 0 and +60 mV (OUT at 0.3, 1.5 and 2.7 V). The load current carries the AC
* drive, 100 A into 10 mOhm, so vsense is 1 V AC and H is v(out) itself.
*
* A DC operating point finds the running bias even with a broken start-up,
* so a transient first starts every copy from VDD = 0 with EN low, and a copy
* whose OUT then misses REF + 20 vsense reads a bandwidth of 0. The sources
* carry separate DC values for the AC operating point.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0  dc {vdd}  pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0  {vref}
ven         en_drive    0  dc {vdd}  pulse(0 {vdd} 5u 10n 10n 1 2)

* common mode 0
xch_c0n   vdd_node out_c0n   en_drive ref_source lp_c0n   ln_c0n   channel vcm=0
xch_c0z   vdd_node out_c0z   en_drive ref_source lp_c0z   ln_c0z   channel vcm=0
xch_c0p   vdd_node out_c0p   en_drive ref_source lp_c0p   ln_c0p   channel vcm=0
iload_c0n ln_c0n  lp_c0n    dc -6  ac 100
iload_c0z ln_c0z  lp_c0z    dc 0   ac 100
iload_c0p ln_c0p  lp_c0p    dc 6   ac 100

* common mode VDD/2
xch_midn  vdd_node out_midn  en_drive ref_source lp_midn  ln_midn  channel vcm={vdd/2}
xch_midz  vdd_node out_midz  en_drive ref_source lp_midz  ln_midz  channel vcm={vdd/2}
xch_midp  vdd_node out_midp  en_drive ref_source lp_midp  ln_midp  channel vcm={vdd/2}
iload_midn ln_midn lp_midn  dc -6  ac 100
iload_midz ln_midz lp_midz  dc 0   ac 100
iload_midp ln_midp lp_midp  dc 6   ac 100

* common mode VDD
xch_vddn  vdd_node out_vddn  en_drive ref_source lp_vddn  ln_vddn  channel vcm={vdd}
xch_vddz  vdd_node out_vddz  en_drive ref_source lp_vddz  ln_vddz  channel vcm={vdd}
xch_vddp  vdd_node out_vddp  en_drive ref_source lp_vddp  ln_vddp  channel vcm={vdd}
iload_vddn ln_vddn lp_vddn  dc -6  ac 100
iload_vddz ln_vddz lp_vddz  dc 0   ac 100
iload_vddp ln_vddp lp_vddp  dc 6   ac 100

* A 1 TOhm shunt on every node keeps the AC operating point solvable at
* ss_cold, where nodes held only by off devices left the matrix singular.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save out_c0n out_c0z out_c0p out_midn out_midz out_midp out_vddn out_vddz out_vddp
save xch_c0n.ref xch_c0n.inp xch_c0n.inn xch_c0z.ref xch_c0z.inp xch_c0z.inn xch_c0p.ref xch_c0p.inp xch_c0p.inn xch_midn.ref xch_midn.inp xch_midn.inn xch_midz.ref xch_midz.inp xch_midz.inn xch_midp.ref xch_midp.inp xch_midp.inn xch_vddn.ref xch_vddn.inp xch_vddn.inn xch_vddz.ref xch_vddz.inp xch_vddz.inn xch_vddp.ref xch_vddp.inp xch_vddp.inn

* start from power-down, for the live check in benches/measure/ac.py
tran 10n 40u 0 50n
wrdata ac_start.dat v(out_c0n) v(xch_c0n.ref) v(xch_c0n.inp) v(xch_c0n.inn) v(out_c0z) v(xch_c0z.ref) v(xch_c0z.inp) v(xch_c0z.inn) v(out_c0p) v(xch_c0p.ref) v(xch_c0p.inp) v(xch_c0p.inn) v(out_midn) v(xch_midn.ref) v(xch_midn.inp) v(xch_midn.inn) v(out_midz) v(xch_midz.ref) v(xch_midz.inp) v(xch_midz.inn) v(out_midp) v(xch_midp.ref) v(xch_midp.inp) v(xch_midp.inn) v(out_vddn) v(xch_vddn.ref) v(xch_vddn.inp) v(xch_vddn.inn) v(out_vddz) v(xch_vddz.ref) v(xch_vddz.inp) v(xch_vddz.inn) v(out_vddp) v(xch_vddp.ref) v(xch_vddp.inp) v(xch_vddp.inn)

* responses for benches/measure/ac.py
ac dec 100 100 100meg
wrdata ac.dat v(out_c0n) v(out_c0z) v(out_c0p) v(out_midn) v(out_midz) v(out_midp) v(out_vddn) v(out_vddz) v(out_vddp)
.endc

.end
