Stirail input-stage gm over the op-amp input common mode
* ==============================================================================
* gm.sp    Effective input gm against common mode
* ==============================================================================
* The 1 F capacitor holds o1 at its operating point for AC, so the probe reads
* the short-circuit current of the core. The DC loop stays closed through the
* output stage and the level shift (inn = out + vcm_amp - vref), so the core
* sits at the operating point that it has in the channel at vsense = 0.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

.param vcm_start = {vref/21}

* ==============================================================================
* Supply, reference and enable
* ==============================================================================

vsupply         vdd_node    0           {vdd}
vref_source     ref_source  0           {vref}
ven             en_drive    0           {vdd}
ren             en_drive    en_pin      1k

* ==============================================================================
* Op-amp leaves
* ==============================================================================

xen     vdd_node 0 en_pin en en_b                               stirail_en
xbias   vdd_node 0 en en_b nbias pbias ptop ncas pcas           stirail_bias
xcore   vdd_node 0 inp inn o1 nbias pbias ptop ncas pcas        stirail_core
xout    vdd_node 0 o1 out ref_source nbias pbias en_b           stirail_out

* ==============================================================================
* Inputs and loop
* ==============================================================================

* input common mode, swept by alter
vcommon         common      0           dc {vcm_start}
vdrive_p        inp         common      dc 0                    ac 0.5
vshift          inn         out         dc {vcm_start - vref}   ac 0.5 180

* output load, R2 to the op-amp input and the 10 pF of the channel
rnetwork        out         common      100k
cload           out         0           10p

* The ideal shift leaves a second operating point with o1 at VSS and OUT
* pulled up by the output source, and a sweep point can settle there. 1 kOhm
* to REF holds OUT within 40 mV of REF in that state, where the core pulls o1
* back up. The loop holds OUT at REF, so it carries only the offset's
* current, and o1 is held for AC.
rclamp          out         ref_source  1k

* probe, AC short-circuit current out of o1
vprobe_o1       o1          o1_hold     0
chold           o1_hold     0           1

* Ib sense, a copy of the bias's reference diode (xref_n, 5u/2u) with its
* drain held at nbias, because the drawn bias's devices cannot be probed
esense_ib       sense_ib        0       nbias  0       1
xsense_ib       sense_ib        nbias  0       0       sg13_hv_nmos    w=5u    l=2u

.control
save vprobe_o1#branch
save @n.xsense_ib.nsg13_hv_nmos[ids]

let vdd_value  = @vsupply[dc]
let vref_value = @vref_source[dc]
let vcm_low    = vref_value/21
let vcm_high   = (20*vdd_value + vref_value)/21
let vcm_mid    = (10*vdd_value + vref_value)/21
let vcm_step   = 0.05
let count      = ceil((vcm_high - vcm_low)/vcm_step) + 1

* rows for benches/measure/gm.py: place, vcm_amp, gm and the reference current
* Ib is read from the copy of the bias's reference branch, which carries one
* quarter of a main tail.
echo "place vcm_amp gm ib" > gm.dat

* mid-rail reference
let shift = vcm_mid - vref_value
alter @vcommon[dc] = $&vcm_mid
alter @vshift[dc]  = $&shift
ac lin 1 1k 1k
let gm    = mag(vprobe_o1#branch)
let ib    = @n.xsense_ib.nsg13_hv_nmos[ids]
echo "mid $&vcm_mid $&gm $&ib" >> gm.dat
destroy $curplot

* common-mode sweep
* The last step is shortened so that the sweep ends at the VDD input exactly.
let point = 0
while point lt count
  let vcm = vcm_low + point*vcm_step
  if vcm gt vcm_high
    let vcm = vcm_high
  end
  let shift = vcm - vref_value
  alter @vcommon[dc] = $&vcm
  alter @vshift[dc]  = $&shift
  ac lin 1 1k 1k
  let gm    = mag(vprobe_o1#branch)
  let ib    = @n.xsense_ib.nsg13_hv_nmos[ids]
  echo "sweep $&vcm $&gm $&ib" >> gm.dat
  destroy $curplot
  let point = point + 1
end
.endc

.end
