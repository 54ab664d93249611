Stirail loop phase margin at three common modes and three output levels
* ==============================================================================
* loop.sp    Loop gain and phase margin, Tian probe
* ==============================================================================
* Nine open-channel copies as in the ac bench. The probe pair breaks the loop
* between the amplifier output (amp_*) and the network with its 10 pF load
* (out_*), so the whole loop is measured with both sides loaded.

.include fixture.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0  {vdd}
vref_source ref_source  0  {vref}
ven         en_drive    0  {vdd}

* common mode 0
xch_c0n   vdd_node amp_c0n  out_c0n  en_drive ref_source lp_c0n  ln_c0n  channel_open vcm=0
xch_c0z   vdd_node amp_c0z  out_c0z  en_drive ref_source lp_c0z  ln_c0z  channel_open vcm=0
xch_c0p   vdd_node amp_c0p  out_c0p  en_drive ref_source lp_c0p  ln_c0p  channel_open vcm=0
iload_c0n ln_c0n  lp_c0n   -6
iload_c0z ln_c0z  lp_c0z   0
iload_c0p ln_c0p  lp_c0p   6

* common mode VDD/2
xch_midn  vdd_node amp_midn out_midn en_drive ref_source lp_midn ln_midn channel_open vcm={vdd/2}
xch_midz  vdd_node amp_midz out_midz en_drive ref_source lp_midz ln_midz channel_open vcm={vdd/2}
xch_midp  vdd_node amp_midp out_midp en_drive ref_source lp_midp ln_midp channel_open vcm={vdd/2}
iload_midn ln_midn lp_midn -6
iload_midz ln_midz lp_midz 0
iload_midp ln_midp lp_midp 6

* common mode VDD
xch_vddn  vdd_node amp_vddn out_vddn en_drive ref_source lp_vddn ln_vddn channel_open vcm={vdd}
xch_vddz  vdd_node amp_vddz out_vddz en_drive ref_source lp_vddz ln_vddz channel_open vcm={vdd}
xch_vddp  vdd_node amp_vddp out_vddp en_drive ref_source lp_vddp ln_vddp channel_open vcm={vdd}
iload_vddn ln_vddn lp_vddn -6
iload_vddz ln_vddz lp_vddz 0
iload_vddp ln_vddp lp_vddp 6

* loop probes, voltage and current halves
vprobe_c0n   out_c0n   amp_c0n   dc 0 ac 1
vprobe_c0z   out_c0z   amp_c0z   dc 0 ac 1
vprobe_c0p   out_c0p   amp_c0p   dc 0 ac 1
vprobe_midn  out_midn  amp_midn  dc 0 ac 1
vprobe_midz  out_midz  amp_midz  dc 0 ac 1
vprobe_midp  out_midp  amp_midp  dc 0 ac 1
vprobe_vddn  out_vddn  amp_vddn  dc 0 ac 1
vprobe_vddz  out_vddz  amp_vddz  dc 0 ac 1
vprobe_vddp  out_vddp  amp_vddp  dc 0 ac 1
iprobe_c0n   0 amp_c0n   dc 0 ac 0
iprobe_c0z   0 amp_c0z   dc 0 ac 0
iprobe_c0p   0 amp_c0p   dc 0 ac 0
iprobe_midn  0 amp_midn  dc 0 ac 0
iprobe_midz  0 amp_midz  dc 0 ac 0
iprobe_midp  0 amp_midp  dc 0 ac 0
iprobe_vddn  0 amp_vddn  dc 0 ac 0
iprobe_vddz  0 amp_vddz  dc 0 ac 0
iprobe_vddp  0 amp_vddp  dc 0 ac 0

* A 1 TOhm shunt on every node keeps the AC operating point solvable at
* ss_cold, where nodes held only by off devices left the matrix singular.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* operating point, for the live check in benches/measure/loop.py
op
wrdata loop_op.dat v(ref_source) v(out_c0n) v(xch_c0n.inp) v(xch_c0n.inn) v(out_c0z) v(xch_c0z.inp) v(xch_c0z.inn) v(out_c0p) v(xch_c0p.inp) v(xch_c0p.inn) v(out_midn) v(xch_midn.inp) v(xch_midn.inn) v(out_midz) v(xch_midz.inp) v(xch_midz.inn) v(out_midp) v(xch_midp.inp) v(xch_midp.inn) v(out_vddn) v(xch_vddn.inp) v(xch_vddn.inn) v(out_vddz) v(xch_vddz.inp) v(xch_vddz.inn) v(out_vddp) v(xch_vddp.inp) v(xch_vddp.inn)

* voltage injection
ac dec 50 10 1g
wrdata loop_voltage.dat v(amp_c0n) v(out_c0n) v(amp_c0z) v(out_c0z) v(amp_c0p) v(out_c0p) v(amp_midn) v(out_midn) v(amp_midz) v(out_midz) v(amp_midp) v(out_midp) v(amp_vddn) v(out_vddn) v(amp_vddz) v(out_vddz) v(amp_vddp) v(out_vddp)

* current injection
foreach copy c0n c0z c0p midn midz midp vddn vddz vddp
  alter vprobe_$copy acmag = 0
  alter iprobe_$copy acmag = 1
end
ac dec 50 10 1g
wrdata loop_current.dat i(vprobe_c0n) i(vprobe_c0z) i(vprobe_c0p) i(vprobe_midn) i(vprobe_midz) i(vprobe_midp) i(vprobe_vddn) i(vprobe_vddz) i(vprobe_vddp)
.endc

.end
