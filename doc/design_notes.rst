.. ==============================================================================
.. design_notes.rst    Design failures met while building, with fixes
.. ==============================================================================

=====================
Stirail design notes
=====================

1 Circuit
=========

Each note gives what failed, its cause and the fix. Figures come from the
schematic, in runs of ``signoff sim signoff/stirail.toml BENCH --corner C``,
unless the note names the extracted core.

1.1 Capacitive start-up invisible to a DC operating point
---------------------------------------------------------

The first start-up coupled the rising edge of en through a cap_cmim to pull
pbias down. A DC operating point never sees the edge, so the gm bench landed
in the zero-current state (gm 0.015 uS at mid-rail, tt). In the static
start-up a long PMOS load holds node start high while nbias is dead, xstartup
pulls pbias down, and a sense NMOS on nbias pulls start low once the bias
runs. The load draws 0.21 to 0.25 uA.

1.2 Start-up node lifted above VDD
----------------------------------

With en_b on the gate of the long load, disabling a dead bias coupled node
start to 4.07 V on a 3.0 V supply, and the faulted run at ss_cold stopped with
"timestep too small". The long load now keeps its gate on VSS, and en_b drives
a small switch below it. Node start peaks at 3.03 V.

1.3 EN pin merged with the internal enable net
----------------------------------------------

SPICE node names ignore case, so the EN pin and the enable buffer's en output
were one net, driven against the 1 kOhm source resistance on every edge. The
internal nets are now enable and enable_b.

1.4 Offset sigma over the limit from narrow rppd degeneration
-------------------------------------------------------------

The first offset run gave a sigma of 5.1 mV at mid-rail and 4.2 mV at VDD (tt,
30 samples) against 4 mV. With mismatch on one group of devices alone, the
top-source rppd gave 3.79 mV and the bottom-mirror rppd 4.34 mV at mid-rail,
against 1.31 mV or less from each group of transistors. rppd mismatch is set
mostly by its width error (0.46% at 0.5 um and 0.09% at 2 um for single
resistors), so the resistors were made 2 um wide, which brought the sigma to
2.03 to 2.92 mV.

1.5 Input-stage gm not flat over the common mode
------------------------------------------------

The first input stage gave 16.2 uS with the p pair alone, 16.3 uS at mid-rail
and 18.5 uS with the n pair alone, with peaks of 19.2 and 20.6 uS in the two
transitions (gm bench, tt). Row gm_flat read 26.3% against 8%, and
ac.ratio_vdd read 1.138. From the mid-rail current to 4Ib a device's gm grows
2.27 times in the n pair but only 2.0 times in the p pair. Each switch device
also had the size of its main device while it carries three times the current,
so both main pairs ran above Ib for a while in each transition.

The n pair is now narrower (xn_inp and xn_inn w=3.2u against 4.2u), so that
both pairs give the same gm at 4Ib, and each switch device is three fingers of
its main device (w=9.6u and w=42u, ng=3). Mid-rail, where each main pair gets
the difference of a 4Ib and a 3Ib tail in moderate inversion, then lies 6 to
7% under the single-pair plateaus whatever the widths. A hand model from
single-device DC curves of the kit matched the gm bench within 0.6% and gave
7.5 to 7.7% at tt over the sizes around the one chosen, so the two attempts
left were not used. The one attempt gave 16.19 uS with the p pair alone,
15.18 uS at mid-rail and 16.27 uS with the n pair alone, and gm_flat read
7.62% at tt, and 11.42 and 6.15% at ss_cold and ff_hot, which no row bounds.
With the extra-pair fault patch the ac bench at tt gives ratio_cm0 of 2.15 to
2.25, so row bw_ratio_cm0 still catches it.

1.6 Output swing to VDD at the enable edge
------------------------------------------

In the enable bench at ss_cold, OUT rose from 1.46 V in power-down to 2.99 V
within 0.2 us of the EN edge and stayed near VDD for about 1 us, because the
output source followed pbias at once while o1 and the driver gate were
released from VSS. The enable bench now prints ``overshoot_mv``, the largest
excursion of OUT beyond its final value in the direction of travel, and row
enable_overshoot holds it to 240 mV. Before any change it read 1001.9, 701.7
and 1297.5 mV at tt, ss_cold and ff_hot.

A load gate fed from pbias through an RC (attempt 1) still overshot by up to
701.4 mV. Tying o1 to OUT through PMOS switches for a timer's length after the
edge (attempt 2) lets the stage bias itself where the driver sinks the source
current, but OUT still rose to 2.94 V at tt, because the long start-up load's
channel lifted node start and xstartup pulled pbias far down. Attempt 3 moved
the start-up switch above the long load, and the overshoot fell to 105.6 mV at
ss_cold and under 0.01 mV elsewhere. It was kept, its timer later replaced by
the delay of Section 1.10.

1.7 Dip of OUT at the enable edge
---------------------------------

With that preset, OUT still fell from 1.74 V to 0.56 V at ff_hot before it
rose (enable bench, extracted core), because the driver discharged OUT while
the follower's source and the output source were still off. drive is now held
at VSS until pbias turns the output source on. A 1 Ib copy of pbias pulls node
ready up against a 0.2 Ib copy of nbias, and an inverter of ready drives a
switch on drive. The dip fell to 275 mV at ff_hot, 14 mV at tt and 5 mV at
ss_cold. The two preset switches in series then kept the ac bench's nine
copies from a DC operating point at ss_cold on 3.6 V, where every copy read a
bandwidth of 0. A single switch now ties o1 to OUT, and the ac bench gives at
least 188.3 kHz there.

1.8 Narrow fingers of the drawn input rows
------------------------------------------

The drawn core splits each main n device into two 1.6 um fingers, which
lowered the n pair's gm against the single finger of the schematic, and row
gm_flat read 8.79% at tt on the extracted core. The schematic now has the
drawn fingers (xn_inp and xn_inn w=3.4u ng=2, xswitch_n_inp and xswitch_n_inn
w=10.2u ng=6, the p devices ng=2 and ng=6). Row gm_flat reads 7.47% at tt on
the extracted core, with 16.26 uS for the p pair alone, 15.27 uS at mid-rail
and 16.41 uS for the n pair alone.

1.9 Output swing to VDD after a short off time
----------------------------------------------

The records bench enable_repeat re-enables four copies after 1 to 30 us off
(tt). After 1 us off, OUT passed its final value by 995 mV, because the preset
timer had not discharged and the preset was skipped. An NMOS then cleared the
timer in power-down, which left at most 33 mV of overshoot. The enable bench
now also re-enables a second copy 1 us after it was disabled, held by own rows
settle_repeat and enable_repeat_overshoot, and that copy read 995.4 mV at tt
without the clear (one run on a copy of the project).

1.10 Preset released on a bias-current delay
---------------------------------------------

The RC timer of the preset followed the rhigh and cap_cmim corners rather than
the bias, and settle_us read up to 5.77 us (ss_cold, enable bench, extracted
core). It was replaced by a 0.25 Ib copy of pbias charging 0.54 pF from ready,
because a release at ready itself frees o1 while ptop, pcas and ncas still
charge (Stirail design review, Section 5, finding R-1). A 1 Ib copy ran about
0.1 us after ready and dipped OUT by 1508 mV at tt (attempt 1). The 0.25 Ib
copy (attempt 2) gave settle_us 2.86, 3.30 and 2.33 us at tt, ss_cold and
ff_hot and a dip of 255 mV at ff_hot, where ready rose 20 to 25 ns before
nbias ran. Attempt 3 widened xstartup in stirail_bias from 1u to 1.25u, so
that pbias falls faster. Over widths of 1u to 4u the dip at ff_hot fell from
255 to 150 mV while the overshoot at ss_cold rose from 46 to 152 mV (216 mV at
1.25u on 3.6 V), and 1.25u, the widest that holds both bounds, is kept. The
delay itself is replaced by the release of Section 1.16.

1.11 Dip against the direction of travel
----------------------------------------

The enable bench prints dip_mv and dip_repeat_mv, the largest excursion of
OUT against the direction of travel from its level at the edge, and own rows
enable_dip and enable_repeat_dip hold them to 240 mV. With the preset of
Section 1.10, enable_repeat_dip read 212.9, 71.0 and 469.5 mV at tt, ss_cold
and ff_hot, because after 1 us off OUT was still near 2.0 V and the preset,
which tied o1 to OUT, drew it to the stage's own level near 1.5 V. Three
attempts on the ff_hot and tt decks missed the row. xstartup 1.5u wide gave
442.2 mV (run a3_ff). A hold 4u and 10u wide gave 780.9 and 785.5 mV, because
drive jumped to 1.1 V when the hold let go. A driver split into 2 and 14
fingers, joined at release, gave 474.0 mV and an overshoot of 428.6 mV. The
replica preset of Section 1.16 leaves OUT where it is, and the row now reads
0.9 to 3.7 mV at the three corners (``signoff sim`` of the enable bench, run
build/sim/v11, extracted core).

1.12 Fold node set from a top-source replica
--------------------------------------------

The main n pair came close to triode at a VDD common mode on the fast corner.
With its gate fixed by the common mode, only a higher fold node helps. pcas
came from a long diode whose overdrive grows as mobility falls, so the drop
from VDD to the fold node was 0.53 V at ss_cold but 0.88 V at ff_hot. pcas is
now made by a copy of the ptop branch with 8 rppd segments in place of 5, so
the fold node follows the top sources' own drop over the corners. At common
modes 0 and mid-rail the pair keeps 1.65 V or more over VDSsat. The table
gives the least VDS, VDSsat, their difference and gm/gds over xn_inp and
xn_inn with the common mode at VDD (core_devices, benches/records.toml).

=======  ==========================  ==========================
Corner   Before: VDS / VDSsat (V)    After: VDS / VDSsat (V)
         margin (V), gm/gds          margin (V), gm/gds
=======  ==========================  ==========================
ss_cold  1.066 / 0.423, 0.643, 576   1.156 / 0.423, 0.733, 635
tt       0.981 / 0.516, 0.465, 418   1.130 / 0.516, 0.615, 535
ff_hot   0.890 / 0.628, 0.262, 155   1.108 / 0.627, 0.480, 373
=======  ==========================  ==========================

The top sources pay for it, with their least margin over VDSsat falling from
0.147, 0.209 and 0.285 V to 0.091, 0.105 and 0.124 V at ss_cold, tt and
ff_hot.

1.13 Offset of the summing cascode
----------------------------------

The offset sigma had too little margin to 4 mV. The model's offset
(Section 5.5) gave 2.68 to 3.15 mV, with the top sources and the bottom mirror
carrying 92 to 97% of the variance at 0 and mid-rail, and the target was at
most 2.2 mV everywhere. The input pairs were kept for gm_flat. The table gives
the sizes of the three designs.

=======================================  ====================  ======================  ======================
Devices                                  Before                Attempt 1               Attempt 2 (kept)
=======================================  ====================  ======================  ======================
xtop_in, xtop_out                        w=25u l=2.5u ng=5     w=75u l=4.5u ng=10      w=100u l=5u ng=10
xres_top_in, xres_top_out (rppd)         w=2u l=154u           w=4u l=306u             w=6u l=460u
xmirror_in, xmirror_out                  w=40u l=7u ng=4       w=80u l=14u ng=4        w=80u l=7u ng=4
xres_mirror_in, xres_mirror_out (rppd)   w=2u l=92u            w=4u l=184u             w=4u l=230u
xptop_p (bias)                           w=5u l=2.5u           w=15u l=4.5u            w=20u l=5u
xpcas_p (bias)                           w=1u l=5.5u on VDD    w=15u l=4.5u, 8 rppd    w=20u l=5u, 8 rppd
=======================================  ====================  ======================  ======================

The next table gives the model sigma at 0, mid-rail and VDD, from ``python3
model/corner_offset.py`` on a core_devices run at each corner.

=======  ===================  ===================  ===================
Corner   Before (mV)          Attempt 1 (mV)       Attempt 2 (mV)
=======  ===================  ===================  ===================
tt       2.907, 2.898, 2.866  1.495, 1.584, 2.019  1.665, 1.743, 2.101
ss_cold  2.684, 2.783, 2.808  1.389, 1.512, 1.988  1.555, 1.675, 2.072
ff_hot   3.146, 3.026, 2.969  1.609, 1.654, 2.068  1.778, 1.806, 2.147
=======  ===================  ===================  ===================

Attempt 1 met the target, but ratio_vdd rose to 1.146 to 1.161 at tt against
1.063 to 1.066 before, because the bottom mirror's area loads its gate node
(found with one group changed at a time). Attempt 2 meets the target
everywhere and keeps ratio_vdd at 1.084 to 1.089 at tt. The offset bench at tt
gave 1.75 and 2.02 mV at mid-rail and VDD (30 samples), gm_flat read 7.52%,
and the least bandwidth at ss_cold was 190.07 kHz.

1.14 Diode-side n cascode at VDD on the fast corner
---------------------------------------------------

The diode-side n cascode xcas_n_in is in triode at ff_hot with the common mode
at VDD (VDS 0.04 V against VDSsat 0.16 V, core_devices), because the bottom
mirror carries only 3Ib there and its gate node lies close to the fold node
that ncas sets. The two mirror drains still lie within 39 mV of each other,
and no row bounds this. A replica of the mirror and its rppd for ncas, as pcas
now follows the top sources, would share the mirror's gate voltage with the
cascode at every corner.

1.15 Bias line ptop after the core change
-----------------------------------------

With the core of Sections 1.12 and 1.13 and the delay of Section 1.10
together, row enable_dip read 312.5 mV at ff_hot (enable bench, extracted
core), against 211.9 mV on the earlier core. The top sources have eight times
the earlier gate area on the ptop line, whose replica still ran at Ib, so ptop
took about 0.5 us longer to reach its level and the top sources carried less
than 5Ib when the preset let go. OUT fell to 1.424 V before it rose. The
enable deck that signoff wrote for each corner was run by hand with the first
copy alone, each time with one change from the merged circuit, with the
figures below.

==========================================  ===================  ============================================
Change                                      dip at ff_hot (mV)   Other figures
==========================================  ===================  ============================================
none                                        312.3                settling 2.63 us
pcas from the earlier long diode            306.6                pcas is not the cause
delay capacitor 0.8 pF in place of 0.54 pF  219.3                settling 4.12 us at ss_cold, over the 4 us
                                                                 of settle_fast
delay capacitor 1.1 pF                      228.0                settling 3.71 us at ff_hot
ptop replica at 2 Ib, 2/5 of a top source   212.0                overshoot 118.5 mV at ff_hot, 91.3 mV at tt
with half the rppd                                               and 250.0 mV at ff, -40 C and 3.0 V
ptop replica at 1.5 Ib, 3/10 of a top       211.9                overshoot 42.9 mV at ff_hot, 40.3 mV at tt
source with 2/3 of the rppd                                      and 102.4 mV at ff, -40 C and 3.0 V
==========================================  ===================  ============================================

At 2 Ib the line brought the top sources up ahead of the cascode lines, and
OUT overshot at the cold fast crossing (252.4 mV in the crossing run of
Section 4). The replica at 1.5 Ib is kept (xptop_p w=30u l=5u, xptop_n w=7.5u
l=2u, five rppd segments of 25.67 um), which leaves ptop's voltage where it
was and adds Ib/2 to the supply current. The enable bench then gave the
figures below (extracted core, commit 5e201ad, one run at each corner).

===================  ======  =======  ======
Figure               tt      ss_cold  ff_hot
===================  ======  =======  ======
settle_us            2.45    2.44     2.25
overshoot_mv         40.7    56.7     43.3
dip_mv               14.2    7.9      212.6
settle_repeat_us     2.58    2.66     2.33
overshoot_repeat_mv  52.7    68.1     55.6
dip_repeat_mv        215.5   71.5     477.2
===================  ======  =======  ======

With that circuit row enable_repeat_dip was still missed at ff_hot (Section
1.11).

1.16 Enable for duty-cycled use
-------------------------------

The channel is enabled for each sample, so OUT must move only under the loop
after every edge. The enable sequence was run away from the one watched point,
with six copies on the extracted core at common modes 0, VDD/2 and VDD, both
signs of 40 mV, first enable and re-enable after 1 us off (scratch deck of
the enable bench, runs build/scratch/runs/base and vN). OUT leapt to 1.9 to
2.4 V within 0.25 us of every edge. The start-up pulled pbias about 1 V low,
the class-A source on pbias turned fully on while the hold kept the driver
off, and the supply peaked near 1 mA. The preset then drew OUT to the stage's
own level, and in power-down OUT floated to the shunt's common mode. At tt the
worst copies passed their final value by 1458 mV (0 V, -40 mV) and moved
1083 mV against the travel (VDD/2, -40 mV, repeat).

The sequence was rebuilt in stirail_out. OUT is parked at REF in power-down
by an NMOS whose gate is low whenever VDD is (finding R-9). The source has its
own gate line, held at VDD until ready (Section 1.17). A replica of the stage
at a tenth of its size, its o1 tied to its own output, sets the level at which
the driver sinks the source current, and o1 is tied to it until release, so
the stage stays balanced while the source line ramps. The release needs
source_ready, a copy of the source line against 0.2 Ib (finding R-8), and a
delay ramp from ready. At release the park and the preset open and the replica
is cut off, and the loop moves OUT from REF.

Each circuit below was run at the three corners. The table gives the worst
copy (common mode, sign) of the six.

=================================  ======================  ======================
Circuit                            Worst excursion (mV)    Worst 24 mV settling
=================================  ======================  ======================
before                             1458 along, tt          3.94 us, tt
1, release at source_ready         689 along, tt           4.23 us, tt
2, delay ramp of 0.25 Ib           78 against, tt          3.63 us, tt
3, ptop boost, ramp 0.4 Ib         241 along, ff_hot       3.87 us, ss_cold
4, transmission-gate preset        139 against, ff_hot     3.87 us, ss_cold
5, park 30u, ramp 0.5 Ib           434 along, ff_hot       3.79 us, ss_cold
6, source bias, ramp 2 uA (kept)   50.6 against, ff_hot    3.99 us, ss_cold
=================================  ======================  ======================

Circuit 1 released while the core's bottom mirror still charged. Its gate,
1120 um^2, charges from the fold currents only once ptop has fallen, and at a
VDD common mode the n pair waited for ptop until 0.8 us after the edge, so the
core drove o1 the wrong way after release. Circuit 3 added a boost in
stirail_bias that pulls ptop down with 2 Ib more until a sense trips about
0.2 V above its final level, so the mirror settles 0.6 to 0.75 us after the
edge at every corner. A delay from Ib then released 0.55 us after the edge at
ff_hot, before that, and 0.9 us at ss_cold, after it. Circuit 4 made the
preset a transmission gate, because the PMOS alone let o1 lag replica_o1 below
its threshold while the source pushed OUT against the park. Circuit 6 charges
the ramp from a copy of the source line, whose current is nearly flat over the
corners, and releases 0.58, 0.72 and 0.91 us after the edge at ff_hot, tt and
ss_cold. A 0.43 pF ramp in its place released 0.1 us sooner and let OUT pass
its final value by 269 mV at ff_hot (VDD, -40 mV), so 0.54 pF is kept. A
2 Ib start-up kick in the source bias brought the release forward as well and
let OUT pass its final value by 694 to 696 mV at a VDD common mode at all three
corners (run v13), so the 1 Ib kick is kept. The 24 mV settling at ss_cold has
little margin, because after release the loop needs ln(800/24) closed-loop
time constants of 0.88 us.

1.17 Source bias
----------------

The class-A source ran at 30 Ib from pbias, 75 of the 139.5 uA at tt, because
Ib falls to 0.6 of typical at ss_cold while the network needs 29 uA there and
38 uA at the slow cold crossing with bcs passives (finding CR-6). xload now
runs from a second beta multiplier degenerated by two rsil network units. Its
current goes as 1/(mobility R^2), and the rsil R^2 falls when cold about as
fast as the mobility rises, so against the network's need it falls by at most
13 % over the corners, where a pbias copy fell by 34 % (block decks at the
corners). Its branches run at 4:1, so it draws 4.3 uA. A static start-up
draws a 1 Ib copy of nbias from the line while the bias is dead (finding
R-10). The startup bench now runs its copies at a common mode of 0 V with
40 mV across the shunt and reads 0 uA for a case whose OUT is not live. At
VDD/2 and zero drop the network alone held OUT at REF, and the check passed at
66.7 uA with the source bias held off. With the park switch of Section 1.16,
which is never released without the source, zero drop at 0 V still read as
live (61.3 uA at tt in the first CI run), so the drop moves a live OUT to
2.3 V. Fault source_bias_held_off_startup then reads 0 uA at tt and ss_cold.

Attempt 1 (xload 240u/2u) drew 112.5 uA at tt. Attempt 2 (230u/2u) is kept.
The driver's least current is then 9.0 uA at ss_cold and 8.9 uA at the ff
transistors, wcs passives, -40 C, 3.0 V crossing, where the old source left at
least 16 uA, and row function holds at every crossing of the passives run
(worst 0.091 %). Over 40 mismatch seeds of the block deck, the source current
spreads 6.8 % (1 sigma) at tt and 8.3 % at ss_cold, 3.1 uA against the 9.0 uA
of driver margin there. With the enable circuits of Section 1.16 the supply
current at tt is 112.3 uA (Section 7).

2 Benches
=========

2.1 Power-down operating point of several copies
------------------------------------------------

Three copies together found no operating point in power-down, where many core
nodes have no DC path. Every transient bench now ramps VDD from 0 V with EN
low, so the power-down is settled in the transient itself.

2.2 A DC operating point finds the running bias
-----------------------------------------------

With the start-up held off, a DC operating point still found the running bias
at every corner, even with nodesets at the power-down levels, so the ac bench
would pass a channel that never starts. The ac bench now starts its nine
copies in a transient from VDD = 0 with EN low, and a copy whose OUT at 40 us
lies more than 48 mV from REF + 20 vsense reads a bandwidth of 0.

2.3 Start-up ramps that start without the start-up
--------------------------------------------------

Under the start-up fault, both supply-ramp cases of the startup bench start at
ff_hot, because pbias lags VDD by about 0.3 V during the ramp. The
enable-toggle case stays dead at every corner, and row startup takes the least
current of the three cases, so the fault still fails it.

2.4 Enable toggle without a settled power-down
-----------------------------------------------

The startup bench's enable-toggle copy began with VDD up and EN low, and at
ss_cold on 3.6 V its operating point failed with "timestep too small". Its
supply now ramps from 0 V like the others, and the case is kept as own row
startup_slow_cold_high (107.96 uA).

2.5 ngspice control language
----------------------------

In a ``.control`` loop, ``v(xch_$copy.inp)`` reads ``$copy.inp`` as one
variable name, and ``ac lin 1`` gives scalars that cannot be indexed. The
figures are therefore computed by the scripts under ``benches/measure``, which
signoff runs after each deck.

2.6 Test cases hidden by the ignore rule
----------------------------------------

The rule that keeps ``*.dat`` out of the repository also kept the bad-input
cases of ``tests/cases`` out, and the tests that expect an error passed on the
error for a missing file. The ignore file now lets ``tests/cases`` through,
and each of those tests checks the reason in the error message.

2.7 Common-mode step bench
--------------------------

The cmstep bench steps the bus of ``channel_bus`` from 0 V to VDD at 25 us and
back at 45 us, each edge 100 ns, at a shunt drop of 40 mV. The deviation is
OUT's largest distance from its value 0.2 us before the next edge, and the
recovery the time from the edge to the last point more than 24 mV from it. A
channel that is not live reads 2400 mV and the whole window. Own rows
cm_step_rise_recovery and cm_step_fall_recovery hold the recovery to 3 us. On
the core of Section 3.4 (extracted) it read 1.958 to 2.318 us, set by a return
over about 2 us from a peak 0.2 us after the edge (2.717 V at tt) and not by
the edge itself. The bench takes about 10 s a corner.

2.8 Rejection bench
-------------------

The reject bench carries AC 1 on the bus of three cm copies (0 V, VDD/2 and
VDD) and on the supply of three ps copies, so that one AC run gives
CMRR = 20 log10(20/abs(dOUT/dVcm)) and PSRR = 20 log10(20/abs(dOUT/dVDD)). The
copies are first started in a transient (Section 2.2), and a copy that is not
live reads 0 dB. The script also prints the signed in-phase error at 1 kHz,
Re(dOUT/dVcm)/20 in ppm, for Section 5.7. With the network at its nominal
values the figure is the op-amp's, so rows are named opamp_cmrr. The bench
takes about 50 s a corner.

On the core of Section 3.4 (extracted, runs reject_tt3 and reject_corners3)
opamp_cmrr_vdd_1k read 77.86 dB and psrr_vdd_1k 76.67 dB at ff_hot with the
common mode at VDD, under their 80 dB, while the other 1 kHz figures held with
13 to 19 dB of margin. There the main n pair neared triode (VDS 0.88 V against
VDSsat 0.63 V on the schematic), and the fix lay in the core (Section 1.12).
The fixture's 10 Ohm REF source sits in series with R4 alone and so acts as a
ratio error, whose share Section 5.7 gives.

2.9 Start-up fault on the rejection bench
-----------------------------------------

``[[fault]]`` startup_held_off_opamp_cmrr_mid must fail row opamp_cmrr_mid_1k.
On a patched copy at tt (extracted core) every reject copy read 0 dB and 1e6
ppm, and the cmstep bench read 2400 mV and 19.8 and 19.95 us. The unstarted cm
copies' AC responses matched the unpatched channel to four digits, so the
operating point of the AC analysis found the running bias (Stirail design
review, Section 5, finding R-3).

2.10 Offset outside the live band under mismatch
------------------------------------------------

The first ``make record-reject`` stopped at sample 2 on a copy that read 0 dB
without having failed to start. The offset moves OUT by 21 times the op-amp's
offset, and over 30 samples OUT at 40 us lay up to 142 mV from REF +
20 vsense, against the live band of 48 mV. The rows run on nominal devices
only and keep the band, and the record's signed error now has a check that
does not depend on the offset (Section 2.11).

2.11 Supply current does not mark a started copy
------------------------------------------------

The first fix kept the signed error wherever the copy drew at least 5 uA at
40 us. With the start-up fault applied (tt), the cm copies at VDD/2 and VDD
drew 122 and 158 uA while their OUT lay 134 and 397 mV from its value. The cm
copies' load now steps from 0 to 4 A at 30 us in the transient alone, which
the AC operating point does not see, and the signed error is kept only where
OUT follows the step with a gain within 2% of 20. Live copies at tt read
19.999 to 20.000 and faulted copies -0.500, -0.413 and -0.018.

2.12 Rejection and common-mode step of the final circuit
--------------------------------------------------------

The reject and cmstep benches were run again with the core of Sections 1.12
and 1.13, the delay of Section 1.10 and the ptop line at 2 Ib of Section 1.15
(extracted core, one ``signoff sim`` at the three corners). The table gives
the figures at 0 V, VDD/2 and VDD, and for the steps the deviation and the
recovery. The datasheet gives those of the final circuit.

=============================  ==================  ==================  ==================
Figure                         tt                  ss_cold             ff_hot
=============================  ==================  ==================  ==================
op-amp CMRR at 1 kHz (dB)      110.4, 102.3, 98.2  109.5, 99.3, 100.3  111.2, 102.6, 89.0
op-amp CMRR at 100 kHz (dB)    74.3, 64.2, 73.4    73.0, 60.6, 77.2    73.4, 66.7, 72.9
PSRR at 1 kHz (dB)             90.0, 89.9, 91.1    89.9, 89.4, 90.8    88.7, 89.1, 86.1
PSRR at 100 kHz (dB)           48.4, 48.8, 50.9    48.0, 48.2, 50.2    47.9, 48.6, 50.6
rising step (mV, us)           711.4, 2.52         535.8, 2.78         962.9, 2.27
falling step (mV, us)          798.6, 2.57         587.7, 2.70         1117.7, 2.40
=============================  ==================  ==================  ==================

With the new core the op-amp CMRR at 1 kHz at ff_hot with the common mode at
VDD rose from 77.9 to 89.0 dB and the PSRR there from 76.7 to 86.1 dB, so
every 1 kHz row holds with at least 6 dB of margin. The deviation at a
common-mode step roughly doubled and the PSRR at 100 kHz fell by about 5 dB,
and their cause was not separated further. The recovery keeps 0.22 us to spare
at ss_cold.

2.13 Operating point of the AC analysis under mismatch
------------------------------------------------------

In the first mismatch record on the final circuit two samples of 30 read a
PSRR of 26.6 dB, because the DC operating point of the AC analysis had found a
railed output that the transient from power-down never reached. The reject
bench now prints the distance of OUT at that operating point from its level
before the load step as ``operating_shift_MODE_mv``, a copy more than 10 mV
away reads 0 dB, and the record leaves such samples out and lists them. On
nominal devices the distance is under 0.1 uV at every corner. Whether the
railed state can be reached from a real power-up was not studied.

2.14 Back-powering bench
------------------------

With VDD at 0 V, EN low and the shunt at its common mode, current flows from
the shunt through R1 and R2 into OUT and on through the output PMOS drain
junction into VDD, about (VCM - 0.6 V)/(R1 + R2). The backpower bench holds
its own supply source at {vdd*0}, so that the deck still takes the corner's
supply parameter, and ramps the bus from 0 V to 3.6 V, so the run starts from
a settled unpowered state. Row backpower holds the current into VDD, averaged
from 30 to 40 us, to 40 uA. The table gives the figures (extracted core, one
run at each corner into build/sim/backpower_CORNER), in which the REF source
sinks what the shunt feeds into REF through R3 and R4.

=======  =====================  ===========================
Corner   Current into VDD (uA)  Current drawn from REF (uA)
=======  =====================  ===========================
tt       29.56                  -20.00
ss_cold  31.81                  -22.12
ff_hot   29.83                  -19.69
=======  =====================  ===========================

2.15 Second operating point of the gm bench
-------------------------------------------

After the output stage changed, single points of the gm sweep read 2.3 to
7.4 uS against 15 to 16 uS beside them (gm bench, tt). At those points the
operating point had settled with o1 at VSS and OUT pulled up by the source,
which the bench's ideal shift (inn = OUT + vcm - vref) allows. A 10 kOhm from
OUT to REF left other points in that state with OUT near 1.88 V. 1 kOhm holds
it within 40 mV of REF, where the core pulls o1 back up, and every point then
read as before. The resistor carries only the offset's current at the correct
point, and o1 is held for AC, so the gm reading is unchanged.

3 Layout
========

3.1 Script errors that klayout reports as success
-------------------------------------------------

``klayout -zz -r`` ends with status 0 when the script raises SystemExit. The
layout script raises RuntimeError instead, which klayout reports with status
1, and ``make layout`` removes the GDS before the run and fails when none was
written.

3.2 First DRC run
-----------------

The first drawing broke four rules of the kit's deck. Gate pads of 0.28 by
0.28 um broke M1.d (Metal1 area) and, with 0.045 um around their Via1, V1.c1,
and they are now 0.32 by 0.30 um. Port trunks that reach one channel only
broke M4.d and now run 0.5 um past their last track. The first PMOS row's
n-well tie had 0.4 um of NWell below it (NW.e1), and the PMOS rows now have
1 um of NWell around them, 2 um at the left.

3.3 Floating first dummy of each row
------------------------------------

The strap that joins a dummy to its tie runs left of the dummy, but the tie
strips began at the row's left edge, so the first dummy of every row floated.
LVS, which drops shorted dummies, still matched. The tie strips now start 1 um
left of the row.

3.4 Schematic against the extracted core
----------------------------------------

Once the core was drawn, the channel benches were run at each corner on the
schematic (``--schematic``) and on the extracted core, with the fingers of
Section 1.8. The table gives the least bandwidth and the range of the ratios
over the nine copies, the least phase margin, and the offset sigma of
30 samples at mid-rail and VDD.

===================  ================  ==============  =================  ======================
Corner and view      Least bandwidth   Ratios          Least phase        Offset sigma, mid-rail
                     (kHz)                             margin (deg)       and VDD (mV)
===================  ================  ==============  =================  ======================
tt, schematic        219.97            1.062 to 1.066  85.64              3.08, 2.46
tt, extracted        220.40            1.062 to 1.068  85.42              1.65, 2.54
ss_cold, schematic   183.85            1.061 to 1.097  85.88              2.82, 2.46
ss_cold, extracted   184.06            1.063 to 1.098  85.68              1.57, 2.41
ff_hot, schematic    268.01            1.037 to 1.051  85.02              3.37, 2.50
ff_hot, extracted    268.64            1.038 to 1.055  84.74              1.76, 2.75
===================  ================  ==============  =================  ======================

The wiring adds 1.41 pF to the core (signoff's pex figure) and moves bandwidth
and phase margin by less than 0.5%. A second draw at tt (``--seed 7``) gave
2.48 mV at mid-rail on both views, so the drawn core is not shown to lower the
offset. A device added or removed changes the draw as well, and CI runs on the
extracted core gave 3.10 to 3.42 mV at VDD after the devices of Section 1.7
and 2.41 to 2.75 mV once xoff_drive was dropped again.

3.5 Core drawn again
--------------------

The layout script layout/stirail_core.py draws the sizes of Section 1.13 with
the arrangement of every row kept, the top sources as twenty units of 10 um by
5 um (ABBA) and the bottom mirror as units of 20 um by 7 um (ABBAABBA), their
rppd as series segments 115 um long. The first drawing gave zero DRC errors
and an LVS match, and ``make rules`` passes (12 rules). ``signoff run
signoff/stirail_core.toml`` gave SIGNOFF PASS, with row function at 0.052 to
0.160% of 2.4 V (extracted core). The core measures 43,755 um^2 against
27,605 um^2 (signoff's LVS figure), with 2.35 pF of wiring (signoff's pex
figure) against 1.41 pF. On the extracted core after this draw the gm bench at
tt gave gm_flat 7.52%.

3.6 Leaves drawn from shared rows
---------------------------------

The row placement and channel wiring of the core script moved into
layout/rows.py, and each leaf script now lists its rows and calls it. The
core's GDS is unchanged, which an XOR of every layer before and after showed
empty. The module gained four things that the other leaves needed: MIM units
with their plates taken to Metal4, sources on a row's rail strapped to its
tap on Metal1, resistor units joined through their pads within a row, and
quiet nets, whose tracks and trunk keep an empty slot to the other nets.

3.7 Network
-----------

layout/stirail_rnet.py stacks the 72 rsil units of Section 5.7 and a dummy
at each end in one column at a pitch of 0.8 um, every unit at the same x,
with the order in y mirrored about the middle. R1 and R3 units sit in groups
1331 and 3113 and R2 and R4 in 2442 and 4224, placed so that R1 and R3 have
the same mean square distance from the middle and R2 and R4 nearly the same
(434.25 and 433.85 pitch^2). R1 and R2 run from the right-hand pads and R3
and R4 from the left, so the two inputs are mirror images, and the joints
are Metal2 lanes beside the pads, shielded from the port lanes by a VSS
lane. A ptap1 ring surrounds the array. The extracted wiring on xp and xn is
17.68 and 17.56 fF, on INP and INN 17.25 and 17.18 fF.

Four failures were met. At a pitch of 1.0 um the EXTBlock layers of two
units lay 0.14 um apart against EXTB.b's 0.31 um (219 errors), and at
0.8 um they merge. A 0.17 um notch between the tie column's Metal1 and the
top dummy's tail broke M1.b, and the bridge now spans the column. Floating
dummies failed LVS as extra devices, while dummies with both ends on VSS are
dropped. The first plan put every port on the left and gave xp 21.4 fF
against 22.5 fF on xn, which the mirrored sides mended.

The rule script raised an error on a layout with no N+ Activ. A layout with
substrate ties and no N+ now passes LU.b, and one with neither still fails.

3.8 Bias
--------

layout/stirail_bias.py draws the beta multiplier's NMOS pair as 5 um units,
D BBABB D with the diode in the middle, and the PMOS pair as D CABBAC D with
xncas_p outside, the ptop and pcas replicas as 10 um by 5 um units (the
core's top-source unit), and the rppd chains as rows between two dummy rows
tied to VSS. Four failures were met. xptop_p and xpcas_p first took the
row's 5 um unit and LVS read 15 and 10 um widths, so they carry their own
size. The PMOS mirror's sources first sat over the NMOS row's dense stubs
and left no room for a VDD stub, which a new order of the groups mended. The
first resistor joining left the inner joints of the dummy chain floating.
The first layout put 64 fF on start, which held the enable settling at
ss_cold at 4.27 us against 3.48 us on the schematic, about 9 ns for each fF
through the 0.25 uA load. The load now sits just above the NMOS row, its
long gate keeps its bars within 3 um of the contacts, and start carries
8.7 fF.

3.9 Output stage
----------------

layout/stirail_out.py draws the stage as two rsil dummies around the source
bias's resistor, the source bias's NMOS pair (BBBBRBBBBS in 7.5 um by 3 um
units), three NMOS rows, two PMOS rows with every device on source_gate in
one row, and the two MIMs. The 740 um of source-bias rsil first lay as two
network units, which made the leaf 398 um wide with 300 um long tracks to the
trunks. It is now eight segments of 92.5 um, and the twelve extra heads add
about 1 % to R. The port enable reached no device and left stirail_out.

Five failures were met. The two MIMs' Metal5 plates touched and shorted out
to VSS, and the MIM unit now keeps its 0.6 um ring inside its width. The
Metal1 strap of a tied source lay 0.16 um from the dummy's own strap (M1.b),
and dummies take no such strap. The o1 and out trunks ran side by side and
added 20.4 fF to the Miller capacitor, which cut the bandwidth at tt by 4 %.
With o1 on the right and out on the left the coupling fell to 3.5 fF, and
with o1 kept quiet its wiring fell from 68.6 to 51.4 fF (20.9 fF had been
coupling to nbias and 11.2 fF to park). With every leaf drawn,
enable_mid_settle_span at ss_cold read 4.12 us against 4 us (KLU solver,
Section 3.11). A delay capacitor of 18.5 um rather than 19 um, so that the
delay node with its 40 fF of wiring keeps 0.55 pF, gave 4.10 us. Runs with
the wiring of one group of nets of the extracted stage removed then gave
0.063 us to o1, 0.047 us to the release logic and 0.03 us to the rest, and
the quiet o1 gave 4.02 us. The Miller capacitor is now 18.6 um square rather
than 19.1 um, and the settling span there is 3.85 us.

The driver's current, which the function bench read from the driver, cannot
be probed once the stage is extracted. ``make record-driver`` reads it on the
schematic at OUT = 2.7 V (benches/driver.sp), 8.52 uA at ss_cold.

3.10 Enable buffer
------------------

layout/stirail_en.py draws the two inverters in one NMOS and one PMOS row.
With two units a row, every PMOS source stub fell on the column of an NMOS
drain stub and left no room, and a PMOS dummy between the inverters offsets
the rows. The buffer measures 276 um^2. Its lines carry 6 um^2 (enable) and
13 um^2 (enable_b) of gate, 74 and 105 fF at ss_cold with 50 fF of wiring
between leaves each, and switch within 2.4 ns (a scratch transient on the
extracted buffer).

3.11 Channel on five extracted leaves
-------------------------------------

With every leaf extracted, three things broke. The enable bench at ss_cold
took about 10 min. An ngspice run with the network's 539 coupling
capacitors moved to VSS took 32 s against 89 s, and scaling them down by 20
did not help, so the sparse solver's fill-in on the coupled resistor chains
was the cost. The channel's configuration now runs ngspice with the KLU
solver (27 s). The leaves' configurations keep the sparse solver, because
with KLU the bias configuration's function bench at ss_cold, where the
output stage is a schematic without wire loads, stopped on a too-small time
step at release. The ac, loop, reject and model benches found no AC operating point
at ss_cold, with the matrix singular at the delay node of the first copy, a
node that only transistor channels hold at DC. A
1 TOhm shunt on every node (``.option rshunt=1e12``) in those decks gives
the operating point and leaves the response unchanged (the slow_hot ac run
read 190.34 kHz with and without it). The gm and model benches read Ib in
the bias block, which an extracted bias no longer names. A bench copy of the
reference diode, its drain held at nbias, now carries Ib.

3.12 Figures moved by the drawn leaves
--------------------------------------

The table compares the clean-clone CI runs at commit 50e6fd4, with the core
extracted and the other leaves on their schematics, and at commit 4d57cb5,
with every leaf extracted, R1 and R3 of sixteen units and the Miller and
delay capacitors of Section 3.9. Each figure is the worst over the three
corners unless the row names one. The model rows of commit cf039e6 are in
Section 7.

=============================  ===================  ===================
Figure                         50e6fd4              4d57cb5
=============================  ===================  ===================
bw_mid at tt, ss_cold          228.1, 189.0 kHz     240.6, 198.9 kHz
least bandwidth, ss_cold       189.0 kHz            198.9 kHz
bw_ratio_cm0, bw_ratio_vdd     1.048 to 1.107,      1.049 to 1.107,
                               1.048 to 1.061       1.049 to 1.063
least phase margin             79.84 deg            78.85 deg
vos_mid, vos_vdd (sigma)       1.64, 2.20 mV        1.86, 2.32 mV
settle at ss_cold              3.66 us              3.40 us
enable_mid_settle_span         3.99 us              3.85 us
against spans, worst           103.2 mV             36.7 mV
idd at tt                      112.3 uA             111.5 uA
ipd at 85 C                    2.62 nA              1.83 nA
model_cm0, _mid, _vdd          5.24, 5.25, 3.05 %   5.68, 5.52, 3.06 %
cm_step recovery               2.81 us              2.71 us
least PSRR at 1 kHz            86.3 dB              86.2 dB
=============================  ===================  ===================

The smaller Miller capacitor raised every bandwidth by about 5 % and took
0.8 to 1 deg of phase margin. The faster loop shortened the settling and
cut the excursion against the travel at a VDD common mode at ff_hot from
103.2 to 36.7 mV. The offset sigmas moved with the draw, because every drawn
device adds its own draw to the sequence (Section 3.4). No model row came
within 1 % of its 10 % limit, so no block simulation was traced further.

3.13 Macro
----------

``layout/stirail.py`` reads the five leaves' GDS, places them and joins
them with straight wires, and writes the macro stirail, 624 by 350 um. The
network lies along the bottom edge. The core sits above its right half with
its two input trunks on the network's axis, so that xp and xn rise from the
network's inner lanes at its two ends, run towards each other on one Metal3
track and climb the core's input trunks on Metal4. Both wires are 268.5 to
269.2 um long, on the same layers, in mirror image. The output stage is
mirrored so that its o1 trunk faces the core's o1 trunk across a channel
about 11 um wide. The bias sits above the output stage with its port trunks
in that channel, where they continue down on Metal4 and reach the core and
the output stage on Metal5. The enable buffer sits above the bias. OUT and
REF reach the output stage on Metal3 tracks below the network, so OUT, EN
and the bias lines stay on the right, away from INP, INN and the two input
wires. VSS and VDD are two rings of TopMetal1 4 um wide, VSS outside, which
every leaf reaches on Metal5 straps 1 um wide or on Metal4 drops. The
supply current of about 112 uA, with enable peaks of up to 345 uA, is
shared among those connections.

The macro takes 218,400 um^2 against 101,048 um^2 of leaves. The network's
370 um units set its width, and with the core's inputs on the network's axis
the area above the network's left half stays empty, because the core's bias
and o1 trunks face the other way. Moving the bias there would put its lines
around the core. This was not done.

Every pin lies on the bottom edge. The signal pins are Metal4 stubs of 0.5
by 1.5 um, and VSS and VDD are labelled on their rings' bottom sides. The
macro passed the kit's DRC, an LVS match of the whole channel (197 devices
and 7 ports) and the project's rule script at the first run, with the
inter-leaf wire loads of stirail_amp removed. Its extraction holds 7499 fF
of wiring against 7026 fF in the five leaves extracted apart, so the wires
between the leaves, the straps and the rings add 473 fF (CI run at commit
da0536f). signoff refuses a schematic that holds the kit's
cparasitic, because no layout can match an ideal element, and the wiring
that those loads stood for is now drawn and extracted. The benches that
build the op-amp from its leaves (gm, and the model's output and slew
decks) lost the same loads.

``make lef`` writes the abstract ``lef/stirail.lef`` with ``layout/lef.py``,
which reads the GDS. The pins are the top cell's own pin shapes, and every
metal from Metal1 to TopMetal1 is covered by obstructions merged over gaps
under 4 um and kept 0.5 um clear of each pin on its own layer and the one
above, 1114 rectangles. TopMetal2 is left free. signoff's lef check passed.

``make record-macro`` runs the ac and enable benches at the three corners on
the whole extracted macro (``benches/macro.toml``) and on the five leaves
extracted apart (``signoff/stirail.toml``), which lack the wires between
the leaves. The table compares the two runs at commit 4cea9fd, each
figure the least or the greatest over the copies that the bench prints. The
loop bench needs the op-amp's output apart from the network, which the flat
macro does not have, so the closed-loop peaking of the ac bench stands in
for the phase margin.

================================  =========================  =========================
Figure                            Leaves apart               Whole macro
================================  =========================  =========================
least bw_mid, tt                  240.66 kHz                 240.73 kHz
least bw_mid, ss_cold             199.01 kHz                 199.05 kHz
least bw_mid, ff_hot              297.18 kHz                 297.31 kHz
least bw_cm0, ss_cold             219.05 kHz                 219.11 kHz
closed-loop peaking, every corner 0 dB                       0 dB
settle (enable), tt               2.795 us                   2.722 us
settle (enable), ss_cold          3.521 us                   3.460 us
settle (enable), ff_hot           2.210 us                   2.115 us
settle_span (enable), ss_cold     3.856 us                   3.857 us
settle_span (enable_cm0), ss_cold 3.544 us                   3.544 us
settle_span (enable_vdd), ss_cold 3.721 us                   3.708 us
against_span (enable_vdd), worst  23.9 mV, ss_cold           24.8 mV, ss_cold
================================  =========================  =========================

The drawn wires between the leaves move the bandwidth by under 0.1 % and
the spans' settling by under 0.03 us. The first enable at VDD/2 with +40 mV
settles 0.06 to 0.1 us sooner on the macro. No response peaks on either
view, which a loop of two poles does only below a phase margin of about
65 deg.

4 Crossing runs
===============

``make crossings`` ran the ac, loop, enable, enable_cm0, enable_vdd, function
and startup benches on the five extracted leaves at ss_cold moved to 85 C
(slow_hot), ff_hot at -40 C and 3.0 V (fast_cold_low), ff_hot at 3.0 V
(fast_hot_low) and ss_cold at 3.6 V (slow_cold_high), and at the corners of
``benches/crossings.toml`` over 3.0 and 3.6 V and -40 and 85 C, with ss
against bcs passives and ff against wcs (passives) and the sf and fs
processes (skewed). The run was made on the circuit of commit 96310f4, the
circuit of Section 7, each line in its own folder under build/crossings, in
4474 s at the lowest priority beside the CI runs. The table gives the worst
figure of each bench over each line. The enable figures are the worst copy
of the three enable decks (settling into 24 mV, excursions along and against
the travel).

==============  ========  ========  =====  =======  =======  ========  ========  ========
Line            Least bw  Ratios    Least  settle   Span     Along,    Function  Start-up
                (kHz)               pm     (us)     settle   against   error     current
                                    (deg)           (us)     (mV)      (%)       (uA)
==============  ========  ========  =====  =======  =======  ========  ========  ========
slow_hot        190.3     1.034 to  79.3   3.73     3.83     0, 27.7   0.050     99.5
                          1.115
fast_cold_low   305.1     1.064 to  80.5   1.87     2.69     2.9,      0.055     129.0
                          1.084                              31.1
fast_hot_low    291.5     1.048 to  78.5   2.45     2.60     0, 69.1   0.159     134.2
                          1.077
slow_cold_high  194.1     1.031 to  81.5   3.09     3.75     0, 37.9   0.062     98.2
                          1.097
passives        199.4     1.009 to  78.8   3.41     3.69     1.3,      0.091     92.1
                          1.104                              62.5
skewed          232.4     1.015 to  78.8   3.05     3.25     1.2,      0.084     107.3
                          1.113                              49.2
==============  ========  ========  =====  =======  =======  ========  ========  ========

Every row holds at every line. The three misses of the run on commit 4452ace
are gone: settle_fast and enable_mid_settle_span at slow_hot read 3.73 and
3.83 us (4.02 and 3.98 us before), enable_vdd_against_span at fast_hot_low
69.1 mV (240.9 mV before), both with the smaller Miller capacitor of
Section 3.9, and the ac bench's copies find their AC operating point at every
cold crossing with the shunt of Section 3.11 (no operating point at five
cold crossings before). The driver's least current is no longer printed by
the function bench (Section 3.9).

5 Model
=======

5.1 Gain-bandwidth read at the 0 dB crossing
--------------------------------------------

The first model bench took A0 p1 from the frequency at which the loaded
op-amp's open-loop gain falls through 1 and predicted 193.4 kHz at mid-rail
against 226.0 kHz on the transistors, 14.4% low (model bench, tt). The product
of gain and frequency falls from 4.30 MHz below 200 kHz to 3.7 MHz at 3 MHz,
which a single p2 cannot carry. The bench now reads the gain where it falls
through 21, the noise gain, which is the loop's own crossover, and the errors
were then 4.1 to 7.2% over the corners.

5.2 Remaining bias of the model
-------------------------------

The model reads 4 to 7% below the transistors at every corner. Closing the
loop bench's Tian loop gain at tt, T/(1 + T), gives 226.0 kHz, the same as the
channel's ac response, so the shunt path through R1 and R2 adds nothing
visible. The loop's phase at its 207 kHz crossover is -94.4 degrees, while the
model's two poles give -91.5. About 5 degrees come from a doublet of the core,
whose short-circuit gm falls from 15.27 uS at 1 kHz to 13.8 uS at 3 MHz (a
frequency sweep of the gm deck at tt, run once), and about 2 degrees from the
network's 4.8 kOhm at the op-amp inputs with the input pairs' gate
capacitance. Both are left out of T(s), so the model is slightly damped and
low. With the core's measured gm response in T(s) the tt error fell to 3.5%,
which did not justify a second sweep in every CI run.

5.3 Extra-pair fault on the model
---------------------------------

With the extra-pair fault patch applied to a copy, the model bench at tt gives
ratio_cm0 2.11 and ratio_vdd 2.14 against 2.20 and 2.22 on its transistor
channel, and own row model_ratio_cm0 catches it.

5.4 Settling band
-----------------

The first settling estimate took ln(100) closed-loop time constants, while the
enable bench's band is 1% of OUT's final value and the loop starts only 0.5 to
0.8 V from it after the preset, so it read 7.18 us at ss_cold against 5.73 us
on the transistors. The linear term is now ln(abs(step)/band) time constants
(5.88 us). With the delay of Section 1.10 the loop starts while the bias lines
still settle, and OUT approaches its final value faster than the closed-loop
pole alone would move it, so the estimate at tt read 3.30 us against 2.71 us
(model bench, extracted core, before Section 1.12).

The estimate then added abs(step)/slew to the linear term, as if the loop
slewed over the whole step. After the release the start deck's OUT at tt
rises 0.10 V in the first 0.1 us, about the linear slope of 0.79 V times
2 pi 235 kHz (1.2 V/us), and nowhere near the slew rate of 7.2 V/us. The
model now slews only down to the knee SR/(2 pi f3dB), 4.9 V at tt, so the
slew term vanishes, and settle_us fell from 3.22 to 3.11 us (model bench at
tt, commits 89167cf and 3f777a4) against 2.79 us in the enable bench and
2.66 us in the settling record. The rest lies in the loop after the release,
whose last decade into the band has a time constant of 0.59 us (269 kHz)
against 0.68 us from the model's 235.1 kHz and 0.65 us from the
transistors' small-signal 246.0 kHz at OUT = 1.5 V. That faster approach at
OUT = 2.3 V was not analysed further.

5.5 Mismatch coefficients of the offset model
---------------------------------------------

The first offset model took the kit's threshold coefficients (7 mV um for HV
NMOS, 4.5 mV um for HV PMOS) as the sigma of a pair's difference. The kit
draws each device on its own with that sigma, so a pair's difference is
sqrt(2) larger, and it also draws the current factor (0.5 and 0.4 % um) and
the rppd sheet resistance (1.5 % um). The kit's width term raises one rsil
unit from 0.088% to 0.134%, so the ratio error delta has a sigma of 0.195%. On
the core before Section 1.13 the model then gave 2.90 mV at mid-rail, with 92%
of the variance in the top sources and the bottom mirror (make records, tt).

5.6 Long offset record
----------------------

``make offset-long`` runs the offset bench with 200 mismatch samples on the
extracted core at tt and ff_hot and prints each sigma with its one-sided 90%
upper bound, sigma sqrt((n - 1) / chi2). It fails when the greatest bound
reaches 3.2 mV (the limit with 20% margin). One run was made on commit
bd547b2, which differs from the final circuit only in the ptop line at 2 Ib
(Section 1.15), with ``make -j 2 offset-long OFFSET_JOBS=3`` on six cores in
about 25 min. The table gives its figures with the model's sigma of
Section 1.13.

=======  ===========  ==========  ====================  ================
Corner   Common mode  Sigma (mV)  90% upper bound (mV)  Model sigma (mV)
=======  ===========  ==========  ====================  ================
tt       mid-rail     1.482       1.585                 1.743
tt       VDD          2.089       2.234                 2.101
ff_hot   mid-rail     1.547       1.655                 1.806
ff_hot   VDD          2.191       2.344                 2.147
=======  ===========  ==========  ====================  ================

At VDD the run agrees with the model within 2%, and at mid-rail it lies 14 to
15% under the model, as the earlier draws on the extracted core did.

A second run, ``make -j 2 offset-long OFFSET_JOBS=1`` at commit 0148530 on
the five extracted leaves, took 65 min on two cores and gave the figures
below. Against the model of the datasheet's records (1.74 and 2.10 mV at tt)
it lies 2% above at mid-rail and 6% above at VDD.

=======  ===========  ==========  ====================  =========
Corner   Common mode  Sigma (mV)  90% upper bound (mV)  Mean (mV)
=======  ===========  ==========  ====================  =========
tt       mid-rail     1.770       1.893                 0.031
tt       VDD          2.228       2.383                 0.046
ff_hot   mid-rail     1.851       1.980                 0.040
ff_hot   VDD          2.311       2.473                 0.182
=======  ===========  ==========  ====================  =========

5.7 Channel CMRR with rsil ratio mismatch
-----------------------------------------

With an ideal op-amp and R2/R1 = (R4/R3)(1 + delta), R4/R3 = 20, the channel's
CMRR referred to the input is 20 log10(21/abs(delta)), which
``channel_cmrr_db`` in ``model/stirail_model.py`` computes (86.44 dB at
delta = 0.1% in its tests), and the reject bench's signed error is -delta/21.
The model's ratio sigma of 0.1946% (92.68 ppm) gives 84.08 dB for the median
part and 71.12 dB at 3 sigma.

``make record-reject`` runs the reject bench over 30 fixed-seed mismatch
samples at tt on the extracted core and then ``python3 model/records.py
reject``, taking the 3 sigma figure about the samples' mean. On the core of
Section 3.4 the sigma was 89.67, 149.97 and 96.59 ppm at 0 V, VDD/2 and VDD,
and the excess at mid-rail is taken to come from the op-amp under mismatch,
which the model lacks (not tested further). On commit 3520a31 (ptop at 2 Ib)
two samples whose AC operating point lay away from the started state
(Section 2.13) are left out, and the table gives the other 28.

===========  ==========  ===========  ============  ============  ============  ============
Common mode  Mean (ppm)  Sigma (ppm)  Ratio sigma   Median CMRR   3 sigma CMRR  Worst sample
                                      (%)           (dB)          (dB)          (dB)
===========  ==========  ===========  ============  ============  ============  ============
0 V          21.07       82.69        0.174         84.54         71.40         74.91
VDD/2        48.08       178.20       0.374         77.24         64.69         68.30
VDD          48.62       117.58       0.247         79.87         67.93         70.70
===========  ==========  ===========  ============  ============  ============  ============

At VDD/2 and VDD the spread is 1.9 and 1.3 times the model's. The channel's
CMRR at 3 sigma lies between 64.7 and 71.4 dB, under 80 dB at every common
mode, the case in which R1 and R3 are to be built from more units (Stirail
design review, Section 5, finding R-5). Mismatch also lowers the PSRR at 1 kHz
to a median of 78.35 to 83.68 dB, against 92 to 94 dB with nominal devices on
which the rows run.

R1 and R3 are now four parallel strings of four units each, 5 kOhm as one
unit with sixteen units of area. The model reads the units of each resistor
from the network's schematic, and its ratio sigma falls to 0.0637% (30.34
ppm), 93.78 dB for the median part and 80.82 dB at 3 sigma, which own row
channel_cmrr holds to at least 80 dB. ``make record-reject`` on the five
extracted leaves (commit 96310f4, all 30 samples) gave the table below.

===========  ==========  ===========  ============  ============  ============  ============
Common mode  Mean (ppm)  Sigma (ppm)  Ratio sigma   Median CMRR   3 sigma CMRR  Worst sample
                                      (%)           (dB)          (dB)          (dB)
===========  ==========  ===========  ============  ============  ============  ============
0 V          15.33       44.57        0.094         92.47         76.53         77.53
VDD/2        -2.78       144.27       0.303         82.17         67.22         70.21
VDD          12.28       40.14        0.084         92.32         77.54         80.13
===========  ==========  ===========  ============  ============  ============  ============

At 0 V and VDD, where one pair runs, the sigma fell from 82.69 and 117.58
ppm to 44.57 and 40.14 ppm, 1.5 and 1.3 times the model's. At VDD/2 it fell
only from 178.20 to 144.27 ppm, where both pairs and the switch pairs run,
and that spread, like the excess at the rails, is taken to come from the
op-amp's own mismatch, which the model lacks (not tested further). The
transistors' 3-sigma figure
therefore stays at 67.2 to 77.5 dB, and no row bounds it. The same record run
again at commit 89167cf, after the wire-load estimates between the leaves
left the channel's schematic, gave the same figures to 0.01 ppm in sigma
(mean 15.34 ppm at 0 V).

Two runs of the reject bench at tt (core of Section 3.4), one nominal and one
with an ideal 5 Ohm in series with R1 (delta = -0.0999%, +47.57 ppm from the
model), moved the in-phase error at 1 kHz by 47.57, 47.57 and 47.55 ppm at
0 V, VDD/2 and VDD, which matches in size and sign to four digits. The
fixture's 10 Ohm at REF gives 4.76 ppm at the input, which bounds the nominal
figure near 106 dB.

5.8 Second pole from the phase at the crossover
-----------------------------------------------

With the core of Sections 1.12 and 1.13 the model bench erred by up to 10.9%
at ff_hot, and row model_vdd was missed (extracted core). Closing the
simulated open-loop gain A(f) with the DC feedback factor gave 223.4, 185.6
and 277.5 kHz at mid-rail at tt, ss_cold and ff_hot, between the model (218.3,
181.9 and 268.7 kHz) and the transistors (234.1, 192.0 and 296.1 kHz). The
model's second pole, the output stage's gm2/C_out at 8.2 to 8.9 MHz, lagged
the loop by 1.5 degrees at the crossover, while the simulated A lagged by 2.3
to 3.0 degrees beyond the main pole (Section 5.2). The model now takes
p2 = omega/tan(lag - atan(omega/p1)) from that lag and fits A0 p1 again with
it (4.8, 4.4 and 5.0 MHz at tt, ss_cold and ff_hot). The table gives the
errors at 0, mid-rail and VDD (the same block runs evaluated again).

=======  ==============  ==============
Corner   Before (%)      After (%)
=======  ==============  ==============
tt       6.1, 6.7, 7.6   4.1, 4.9, 5.6
ss_cold  5.0, 5.3, 6.0   3.2, 3.6, 4.2
ff_hot   8.2, 9.2, 10.9  5.8, 6.9, 8.5
=======  ==============  ==============

The remaining error, the model low at every point, comes from the lag that the
feedback network adds at the op-amp's inputs (Section 5.2), and at VDD from a
bandwidth ratio 2% above the gm ratio of the core. Tests in
``tests/test_model.py`` check p2 against a known two-pole response.

6 Open figures
==============

The figures below are met with little margin, missed, or bounded by no row.

====================  ======================================================================
Figure                State
====================  ======================================================================
channel CMRR          80.82 dB at 3 sigma from the model against own row channel_cmrr's
                      80 dB, and 67.2 to 77.5 dB from 30 transistor samples, where the
                      op-amp's own mismatch adds to the ratio's (Section 5.7), no row
enable_mid_settle     3.86 us at ss_cold against 4 us (VDD/2, -40 mV, re-enabled, Section
_span                 3.9)
gm_flat (stretch)     7.86% at tt against 8% (gm bench, five extracted leaves)
cm_step recovery      2.71 us at ss_cold against 3 us (CI run of Section 7)
diode-side n cascode  in triode at ff_hot with the common mode at VDD (Section 1.14)
driver margin         8.52 uA least driver current at ss_cold (``make record-driver``,
                      schematic), against a source spread of 3.1 uA (1 sigma) there
                      (Section 1.17)
network centroid      a swap of units between R1 and R3 passes every check (Stirail design
                      review, Section 7, finding LR-3)
====================  ======================================================================

7 CI
====

A clean clone of commit da0536f with an empty HOME and a copy of the shared
lock beside it ran ``.ci/run`` in 1999 s of wall time on 8 cores (161 min
of CPU time), with 435 tests passed, while a 200-sample offset record ran
on two cores of the same machine. Every configuration gave SIGNOFF PASS,
and ``make signoff`` printed the wall time of each, as the table lists.

=============================  ==========  ======================================
Configuration                  Wall time   Checks
=============================  ==========  ======================================
signoff/stirail_rnet.toml      143 s       DRC, LVS, extraction, function, fault
signoff/stirail_bias.toml      23 s        DRC, LVS, extraction, function
signoff/stirail_core.toml      52 s        DRC, LVS, extraction, function, fault
signoff/stirail_out.toml       35 s        DRC, LVS, extraction, function
signoff/stirail_en.toml        29 s        DRC, LVS, extraction, function
signoff/stirail.toml           1576 s      58 rows (947 s), ten faults (628 s)
signoff/stirail_top.toml       72 s        DRC, LVS, LEF, extraction, function, fault
=============================  ==========  ======================================

The channel's configuration ran 36% longer than at commit cf039e6 below,
with two cores taken by the offset record. The macro's configuration adds
72 s. The figures differ from those of commit cf039e6 by 0.2 kHz of
bandwidth, 0.06 deg of phase margin and 0.02 % of model error at most.
With the estimated loads gone from the bias lines (Section 3.13), the
settling of a plain enable (settle, settle_fast, settle_repeat) rose by
0.11 to 0.16 us at every corner, the settling spans moved by 0.04 us at
most, and the excursion against the travel at a VDD common mode at ff_hot
fell from 36.7 to 18.3 mV.

A clean clone of commit 8497c3f, which adds the curves, the rejection
sweep and the model's settling to the same circuit, passed again in 1533 s
(150 min of CPU time) with nothing else running and 448 tests passed.
Every row's figure equalled that of commit da0536f. Its configurations took
124, 24, 47, 31, 19, 1157 and 74 s in the order of the table.

The earlier run below is kept for comparison.

A clean clone of commit cf039e6 with an empty HOME and a copy of the shared
lock beside it ran ``.ci/run`` in 1465 s of wall time on 8 cores (146 min
of CPU time), with 410 tests passed, while ``make records`` ran on the same
machine at the lowest priority. Every configuration gave SIGNOFF PASS, and
``make signoff`` printed the wall time of each, as the table lists.

=============================  ==========  ======================================
Configuration                  Wall time   Checks
=============================  ==========  ======================================
signoff/stirail_rnet.toml      120 s       DRC, LVS, extraction, function, fault
signoff/stirail_bias.toml      24 s        DRC, LVS, extraction, function
signoff/stirail_core.toml      58 s        DRC, LVS, extraction, function, fault
signoff/stirail_out.toml       38 s        DRC, LVS, extraction, function
signoff/stirail_en.toml        21 s        DRC, LVS, extraction, function
signoff/stirail.toml           1158 s      58 rows (719 s), ten faults (439 s)
=============================  ==========  ======================================

The network's configuration is the slowest of the leaves', because its
function bench runs the extracted network on the sparse solver
(Section 3.11). The whole run stayed under 30 minutes at commit cf039e6
with nothing else running, so no configuration moved to a make target. The model rows read 1.8 to 6.0 % (model_cm0 6.00 %
at ff_hot), the other figures are those of commit 4d57cb5 in Section 3.12,
and the supply current at tt is 111.5 uA against the own target of
115 uA. At commit 399caad, with only the core drawn, the run took 1031 s.
The clean-clone run at commit 6d5521a, which adds the documents, passed
again in 1298 s with nothing else running, with 411 tests passed and every
figure equal to that of cf039e6.

The clean-clone runs that failed are kept here. At commit 593677b nine ac
copies had no DC operating point at ss_cold, because replica_o1 was left to
leakage once cut, and the reject bench stopped on a time step at the same
corner. The faults on bw_mid and opamp_cmrr_mid then caught nothing, the
source bias fault passed startup through the park switch (Section 1.17), and
the extra-pair fault's layout build failed, because two builds at once shared
the kit's fixed temporary module (the Makefile now gives each build its own
TMPDIR). At commit ea922c1, with replica_o1 clamped to VDD once cut, one
offset sample at ss_cold and the enable_cm0 bench at tt stopped on a
too-small time step at release, where the strong clamp drew through the
closing preset, and the clamp became 1u/5u. At commit 9ca606c the replica
was turned off through its source's gate instead, which gave the ac bench an
operating point at the two crossings of Section 4 where it has none, but the
reject bench then stopped on a too-small time step at release at ss_cold.
That change was taken back.

With the other leaves drawn, two clean-clone runs failed. At commit 96310f4
the bias configuration's function bench at ss_cold stopped on a too-small
time step with the KLU solver (Section 3.11), and nine of the channel's
eleven faults were not caught. The bias and output-stage faults patched only
the schematics, which the channel no longer simulates, and now patch the
layout scripts as well. The channel's configuration, of kind models, has no
LVS check, so the layout slips are caught there by row function. The gm
bench read Ib as the sense copy's AC current, about 0 A, which the model's
fault run refused. At commit 4d57cb5 the faulted core left the model's
output-stage deck at ss_cold and ff_hot with no operating point, so the
extra-pair fault gave no value there, which the 1 TOhm shunt in the model's
decks mended.
