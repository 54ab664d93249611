Stirail core output current at full input overdrive
* ==============================================================================
* slew.sp    Core current into a held o1, both overdrives
* ==============================================================================
* o1 is held at its operating level (o1_level, written in by the model bench)
* and the inputs are pulled 0.3 V apart each way at mid-rail, so the core
* delivers the largest current that it can push through the Miller capacitor.

.param vcm_shunt = {vdd/2}
.param vcm_amp   = {(20*vcm_shunt + vref)/21}

vsupply         vdd_node    0           {vdd}
ven             en_drive    0           {vdd}
ren             en_drive    en_pin      1k

xen     vdd_node 0 en_pin en en_b                               stirail_en
xbias   vdd_node 0 en en_b nbias pbias ptop ncas pcas           stirail_bias
xcore   vdd_node 0 inp inn o1 nbias pbias ptop ncas pcas        stirail_core

vcommon         common      0           {vcm_amp}
vdrive_p        inp         common      0.3
vdrive_n        inn         common      0
vhold_o1        o1          0           {o1_level}

.control
set wr_singlescale
set wr_vecnames
op
let push = vhold_o1#branch
echo "push $&push" > slew.dat

alter vdrive_p dc = 0
alter vdrive_n dc = 0.3
op
let pull = vhold_o1#branch
echo "pull $&pull" >> slew.dat
.endc

.end
