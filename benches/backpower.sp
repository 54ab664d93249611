Stirail back-powering current with VDD at 0 V and the shunt at 3.6 V
* ==============================================================================
* backpower.sp    Back-powering current into an unpowered VDD
* ==============================================================================
* The supply source is written as vdd times zero, so that the corner's supply
* is still read by the deck while VDD stays at 0 V at every corner. The bus
* ramps from 0 V, so the transient starts from a settled unpowered state, and
* the currents are averaged from 30 to 40 us.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

.param vcm_high = 3.6

vsupply      vdd         0           {vdd*0}
vref_source  ref_source  0           {vref}
ven          en_drive    0           0
vbus         bus         0           pwl(0 0  1u 0  11u {vcm_high})

xch          vdd  out  en_drive  ref_source  bus  lp  ln      channel_bus
iload        ln   lp   0

* i(vsupply) is positive for current that leaves the chip's VDD pin into the
* source. The REF figure is the current drawn from the REF source, signed, so
* it is negative when the shunt feeds REF through R3 and R4 and the source
* must sink that current.
.control
save vsupply#branch vref_source#branch vdd bus
tran 20n 40u 0 100n

* currents and levels for benches/measure/backpower.py
set wr_singlescale
set wr_vecnames
wrdata backpower.dat i(vsupply) i(vref_source) v(vdd) v(bus)
.endc

.end
