<!-- ==========================================================================
     README.md    Stirail current-sense channel, datasheet summary
     ========================================================================== -->

# Stirail

Stirail is a high- and low-side current-sense channel for a power-management
chip on IHP SG13G2, built from sg13_hv devices for a 3.0 to 3.6 V supply and
-40 to 85 C. A difference amplifier of gain 20, made of four rsil resistors
around a 1.5 V reference (REF), turns a shunt drop of -60 to +60 mV into 0.3
to 2.7 V at OUT, for any shunt common mode from ground to VDD. Its op-amp has a
constant-gm rail-to-rail input stage. Each main pair has a 4Ib tail, and extra
n and p current-switch pairs steer 3Ib of each tail away where both main pairs
conduct, so the closed-loop bandwidth holds across the common-mode range. A
summing folded cascode, a Miller-compensated common-source output behind an
NMOS level shift, a beta-multiplier bias with a static start-up, and
power-down from EN complete it. In power-down an NMOS switch holds OUT at
REF, so every enable starts within 1.2 V of the final value. After the EN
edge a tenth-size replica of the output stage holds o1 where the stage is
balanced while the class-A source, which runs from its own rsil-degenerated
beta multiplier, comes up. OUT is released once that source runs and a delay
has run out, and the loop then moves it from REF to its final value.

The channel has three views. The transistors are hand-written SPICE blocks,
every leaf is also drawn and extracted, and a Python model
(model/stirail_model.py) reproduces the loop from block simulations at each
corner and agrees with the transistors on closed-loop bandwidth within 10%.
The datasheet, doc/datasheet.rst, presents the IP from all three.

## 1 Block diagram

```
   R3 5k, 16 units     R4 100k, 20 units
 INP ---/\/\---+----------/\/\/\---- REF
               | xp
               +--[+ stirail_core  o1 --> stirail_out      ]--+---- OUT (10 pF)
               +--[- pairs, switches,      follower, CS, Cc ]  |
               | xn  summing cascode                           |
 INN ---/\/\---+----------/\/\/\-------------------------------+
   R1 5k, 16 units     R2 100k, 20 units
 EN ---> stirail_en ---> enable, enable_b ---> stirail_bias ---> bias lines
```

The macro places the blocks as sketched below, 624 by 350 um, with every pin
on the bottom edge.

```
 +-----------------------------------------------------------------+
 |  VSS ring outside, VDD ring inside (TopMetal1)       stirail_en |
 |                          +----------------+ +----------------+ |
 |                          |                | |  stirail_bias  | |
 |                          |  stirail_core  | +----------------+ |
 |                          |                | +-----------+      |
 |                          |  inputs on the | |stirail_out|      |
 |                          |  network axis  | |           |      |
 |                          +----------------+ +-----------+      |
 | +----------------------------------------+                     |
 | |  stirail_rnet, R1 to R4                |                     |
 | +----------------------------------------+                     |
 +-INP-REF-------------------------------INN----OUT----VSS-VDD--EN-+
```

## 2 Pins

The channel has seven pins.

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | supply |
| VSS | ground | 0 V | ground and substrate |
| INP | input | -0.03 V to VDD + 0.03 V | supply side of the shunt, through R3 |
| INN | input | -0.03 V to VDD + 0.03 V | load side of the shunt, through R1 |
| REF | input | 1.5 V | output reference, through R4 |
| OUT | output | 0.3 to 2.7 V into 10 pF | REF + 20 (INP - INN), held at REF through an NMOS switch in power-down, high impedance with VDD at 0 V |
| EN | input | 0 or VDD | high enables the channel |

## 3 Results

The figures below come from one CI run of `.ci/run` on a clean clone of
commit da0536f with an empty HOME, which ended in SIGNOFF PASS for every
configuration: the five leaves', `signoff run signoff/stirail.toml` and the
macro's signoff/stirail_top.toml.
Every channel figure comes from the transistors, with all five leaves
simulated from their extracted layouts (capacitance only). The model rows
compare the model with that transistor channel at the same corner. Each is
the worst value over the corners tt, ss_cold (3.0 V, -40 C) and ff_hot
(3.6 V, 85 C) and over every copy that its bench prints, and names the bench
and the corner where it occurred.

| Row | Limit | Worst | Bench | Corner |
|---|---|---|---|---|
| bw_cm0 | at least 150 kHz | 219.1 kHz | ac | ss_cold |
| bw_mid | at least 150 kHz | 199.0 kHz | ac | ss_cold |
| bw_vdd | at least 150 kHz | 211.1 kHz | ac | ss_cold |
| bw_ratio_cm0 | 0.8 to 1.2 | 1.107 (least 1.049) | ac | ss_cold |
| bw_ratio_vdd | 0.8 to 1.2 | 1.063 (least 1.049) | ac | tt |
| pm_cm0 | at least 60 deg | 78.9 deg | loop | ff_hot |
| pm_mid | at least 60 deg | 80.5 deg | loop | ff_hot |
| pm_vdd | at least 60 deg | 81.5 deg | loop | ff_hot |
| settle | at most 10 us | 3.52 us | enable | ss_cold |
| vos_mid | sigma at most 4 mV | 1.86 mV (30 samples) | offset | ff_hot |
| vos_vdd | sigma at most 4 mV | 2.32 mV (30 samples) | offset | ff_hot |
| idd | at most 180 uA | 111.5 uA | supply | tt |
| ipd | at most 50 nA at 85 C | 1.83 nA | powerdown | ff_hot |
| function_tt | at most 1% of 2.4 V | 0.047% | function | tt |
| function | at most 2% of 2.4 V | 0.152% | function | ff_hot |
| function (macro) | at most 2% of 2.4 V | 0.152% | function, whole macro extracted | ff_hot |
| startup | at least 5 uA | 92.9 uA | startup | ss_cold |
| model_cm0 | at most 10% | 5.98% | model | ff_hot |
| model_mid | at most 10% | 5.83% | model | ff_hot |
| model_vdd | at most 10% | 3.38% | model | ff_hot |
| gm_flat (stretch) | at most 8% | 7.86% | gm | tt |

The project's own rows of the same run are listed below. The enable rows
over the operating space take the worst of four copies in each deck: 40 mV
and -40 mV across the shunt, each enabled 3 us after VDD has risen and
again 1 us after a settled channel was disabled, with nominal devices.

| Row | Limit | Worst | Bench | Corner |
|---|---|---|---|---|
| settle_fast | at most 4 us | 3.52 us | enable | ss_cold |
| enable_overshoot, enable_dip | at most 240 mV | 0.0, 14.0 mV | enable | ff_hot |
| settle_repeat | at most 10 us | 3.44 us | enable | ss_cold |
| enable_repeat_overshoot, enable_repeat_dip | at most 240 mV | 0.0, 1.0 mV | enable | ss_cold |
| enable_cm0_settle_span | at most 4 us into 24 mV | 3.54 us | enable_cm0 | ss_cold |
| enable_mid_settle_span | at most 4 us into 24 mV | 3.86 us | enable | ss_cold |
| enable_vdd_settle_span | at most 4 us into 24 mV | 3.72 us | enable_vdd | ss_cold |
| enable_cm0, _mid, _vdd_overshoot_span | at most 240 mV | 0.0, 0.0, 0.0 mV | enable decks | ff_hot |
| enable_cm0, _mid, _vdd_against_span | at most 240 mV | 21.1, 17.3, 23.9 mV | enable decks | tt, ss_cold, ss_cold |
| idd_target | at most 115 uA | 111.5 uA | supply | tt |
| backpower | at most 40 uA | 31.7 uA | backpower | ss_cold |
| cm_step_rise_recovery | at most 3 us | 2.71 us | cmstep | ss_cold |
| cm_step_fall_recovery | at most 3 us | 2.58 us | cmstep | ss_cold |
| opamp_cmrr_cm0_1k, _mid_1k, _vdd_1k | at least 80 dB | 105.2, 98.1, 89.3 dB | reject | ss_cold, ss_cold, ff_hot |
| psrr_cm0_1k, _mid_1k, _vdd_1k | at least 80 dB | 88.4, 88.6, 86.2 dB | reject | ff_hot |
| channel_cmrr, rsil ratio mismatch alone | at least 80 dB | 80.8 dB | model | every corner |
| model_ratio_cm0 | 0.8 to 1.2 | 1.103 (least 1.047) | model | ss_cold |
| model_ratio_vdd | 0.8 to 1.2 | 1.087 (least 1.079) | model | tt |
| bw_*_fast_hot_low, ratios | at least 150 kHz, 0.8 to 1.2 | 291.6 kHz, 1.048 to 1.076 | ac | ff_hot at 3.0 V |
| bw_*_slow_hot, ratios | at least 150 kHz, 0.8 to 1.2 | 190.4 kHz, 1.034 to 1.115 | ac | ss_cold at 85 C |
| startup_slow_cold_high | at least 5 uA | 98.2 uA | startup | ss_cold at 3.6 V |

Row enable_mid_settle_span holds with 0.14 us to spare at ss_cold, in the
copy at VDD/2 with -40 mV that is enabled again after 1 us off. Each enable
draws a supply peak of at most 345.2 uA (enable_cm0, ss_cold) and at most
385.1 pC from the edge until OUT has settled (enable, ff_hot), and with VDD
at 0 V the REF source takes up to 22.1 uA from the shunt (backpower,
ss_cold). These figures have no row. The REF currents rise as the network's
resistance falls, and the datasheet (Section 6.2) gives them at bcs and
-40 C from the kit's rsil values.

The op-amp CMRR rows hold the network at its nominal values, so they show
the op-amp's rejection alone. The channel's CMRR with every device's
mismatch comes from `make record-reject` over 30 mismatch samples at tt on
the five extracted leaves (commit 89167cf), 82.2 to 92.5 dB for the median
part and 67.2 to 77.5 dB at 3 sigma at 0 V, VDD/2 and VDD, where the
op-amp's own mismatch adds to the ratio's at VDD/2 (Stirail design notes,
Section 5.7). No row bounds that figure. The rsil ratio mismatch alone,
20 log10(21 / abs(delta)) with delta the relative error of R2/R1 against
R4/R3, gives 93.8 dB for the median part and 80.8 dB at 3 sigma from the
model, with R1 and R3 of sixteen units each, and own row channel_cmrr holds
that to 80 dB. The long offset run, `make -j 2 offset-long
OFFSET_JOBS=1` at commit 0148530 with 200 samples at each corner on the five
extracted leaves, gave these sigmas, each with its one-sided 90% upper
bound.

| Corner | Common mode | Sigma | 90% upper bound |
|---|---|---|---|
| tt | VDD/2 | 1.770 mV | 1.893 mV |
| tt | VDD | 2.228 mV | 2.383 mV |
| ff_hot | VDD/2 | 1.851 mV | 1.980 mV |
| ff_hot | VDD | 2.311 mV | 2.473 mV |

Every bandwidth and phase-margin figure covers nine channel copies, the three
common modes at OUT of 0.3, 1.5 and 2.7 V. Each leaf's own configuration
gave zero DRC errors, an LVS match and row function at 0.152% of 2.4 V or
less (at most 2%) with that leaf extracted at the three corners, and the
core's and the network's caught their layout faults by LVS. Every fault of
the channel was caught: the start-up fault by rows startup, settle, bw_mid
and opamp_cmrr_mid_1k, the extra-pair fault by bw_ratio_cm0 on the
transistors and by model_ratio_cm0 on the model, the source bias held off by
startup (0 uA), the class-A source on pbias by enable_mid_against_span, and
the two layout slips, a finger of the core and two units of the network, by
row function. The crossings of `make crossings` met every row that they run
on the circuit of commit 96310f4 (Stirail design notes, Section 4). The own
rows are figures at the three sign-off corners, and cm_step_rise_recovery,
backpower and the enable overshoot rows were seen to fail away from them.
The datasheet (Section 3) names where, and `signoff/pending` holds them.

The two curves below were generated by `doc/plots.py` from the ac and
function data of the same CI run, on the five extracted leaves. The
datasheet holds the others. The first shows the closed-loop response at
OUT = 1.5 V at each corner and common mode, and the second shows OUT against
its ideal value at the five shunt drops of the function bench.

![Closed-loop response](doc/closed_loop_response.png)

![Transfer error](doc/transfer_error.png)

## 4 Layout

Every leaf is drawn by one klayout.db script in layout/, which places the
kit's PCells in rows and joins them with straight wires. layout/rows.py holds
the row placement that the scripts share: a substrate or n-well tie strip
along each MOS row, Metal3 tracks in the channels between rows, and Metal4
trunks beside the rows for the nets and the labelled ports. The network
script draws its own column of units with Metal2 lanes beside the pads. The
matching that each leaf needs is drawn as the table lists.

| Leaf | Devices | Arrangement |
|---|---|---|
| stirail_rnet | R1 to R4, 72 rsil units of 0.5 by 370 um | one column, every unit at the same x, the order in y mirrored about the middle with R1 and R3 in groups 1331 and 3113 and R2 and R4 in 2442 and 4224, the two inputs' wiring mirror images, a dummy unit at each end, a tie ring |
| stirail_bias | beta multiplier, replicas, start-up | NMOS pair D BBABB D (diode in the middle), PMOS pair D CABBAC D, replicas in the core's 10 by 5 um top-source unit, rppd chains between dummy rows, start-up load beside its devices |
| stirail_core | input pairs and switch pairs | two rows of fingers each, the second the first reversed, so that all four devices of a side share one centroid, with dummies |
| stirail_core | tails, cascodes, top sources, bottom mirror | TSTSTST, ABBA, twenty units ABBA and ABBAABBA, with dummies, and their rppd as series segments in ABBA rows |
| stirail_out | source bias, driver, replica, logic, Cc | the source bias's NMOS pair BBBBRBBBBS, its eight rsil segments between two dummies, every PMOS on source_gate in one row, o1 kept one track and one trunk apart from every other net |
| stirail_en | two inverters | one NMOS and one PMOS row |

The leaves measure as listed below (signoff's LVS figure, the bounding box
of each leaf).

| Leaf | Size | Area |
|---|---|---|
| stirail_rnet | 385.1 by 63.0 um | 24,247 um^2 |
| stirail_bias | 219.0 by 61.5 um | 13,463 um^2 |
| stirail_core | 183.5 by 238.5 um | 43,755 um^2 |
| stirail_out | 122.5 by 157.7 um | 19,307 um^2 |
| stirail_en | 14.7 by 18.7 um | 276 um^2 |
| channel, leaves alone | | 101,048 um^2 |
| macro stirail | 624.0 by 350.0 um | 218,400 um^2 |

layout/stirail.py places the five leaves into the macro and joins them with
straight wires. The network lies along the bottom edge and the core above
its right half, with its two input trunks on the network's axis, so that
xp and xn run the same length in mirror image. The output stage, mirrored
so that its o1 faces the core's, the bias above it and the enable buffer on
top keep OUT, EN and the bias lines on the right, away from INP, INN and
the input wires. VSS and VDD run in two TopMetal1 rings, which every leaf
reaches on Metal5 straps. The macro passes the kit's DRC, an LVS match of
the whole channel, the lef check of its abstract and row function with the
whole channel extracted as one layout (signoff/stirail_top.toml). The area
above the network's left half stays empty (Stirail design notes, Section
3.13).

The picture below, the macro with its supply rings and the pins on the
bottom edge, was made by `doc/layout_picture.py` (`make picture`) from the
GDS that `make layout` writes.

![Macro layout](doc/layout.png)

## 5 Using the IP

The channel is one macro, stirail, with its seven pins on the bottom edge.
An integrator takes three views of it.

| View | File | Made by |
|---|---|---|
| SPICE subcircuit | blocks/stirail.spice with the six files that it instantiates (stirail_amp, stirail_rnet, stirail_bias, stirail_core, stirail_out, stirail_en) | hand-written |
| GDS | build/gds/stirail.gds, top cell stirail, 624 by 350 um with its origin at the lower left corner | `make layout` |
| LEF abstract | lef/stirail.lef, CLASS BLOCK | `make lef` (generated by layout/lef.py from the GDS) |

The subcircuit is `.subckt stirail VDD VSS INP INN REF OUT EN`. It uses the
kit's sg13_hv_nmos, sg13_hv_pmos, rsil, rppd and cap_cmim models, which the
chip's deck loads from the kit's ngspice libraries with the corner's
sections. The pins lie as the table lists, each at x from the macro's
left edge.

| Pin | Layer | x (um) | Shape | Connect to |
|---|---|---|---|---|
| INP | Metal4 | 15.5 | 0.5 by 1.5 um | supply side of the shunt, a Kelvin trace |
| REF | Metal4 | 30.0 | 0.5 by 1.5 um | 1.5 V reference, low impedance, which sources up to 41.9 uA and sinks up to 58.6 uA in power-down at bcs and -40 C, less when enabled (the datasheet, Section 6.2) |
| INN | Metal4 | 395.2 | 0.5 by 1.5 um | load side of the shunt, a Kelvin trace |
| OUT | Metal4 | 450.0 | 0.5 by 1.5 um | the sampling input, at most 10 pF |
| VSS | TopMetal1 | 540 to 560 | outer ring, 4 um wide | ground |
| VDD | TopMetal1 | 570 to 590 | inner ring, 4 um wide, 6 um above the edge | 3.0 to 3.6 V supply |
| EN | Metal4 | 611.0 | 0.5 by 1.5 um | logic at 0 V or VDD, high to enable |

The macro uses every metal up to TopMetal1, which the LEF obstructs, and
leaves TopMetal2 free, so the chip's supply grid can cross it and drop onto
the two rings anywhere along them. INP and INN should reach the shunt as a
pair of equal traces, kept away from OUT and EN, because any drop in them
adds to vsense. With nominal devices at the three sign-off corners the
channel settles within 4 us of an EN rising edge at any common mode, for an
enable 3 us after power-up or 1 us after a disable. Device mismatch
lengthens that, and no project run bounds it, so a sampler allows the
specification's 10 us of row settle between the EN edge and the sample (the
datasheet, Section 6.3). With VDD at 0 V the shunt still drives current
through the network into REF, which the REF source must sink.

## 6 Files

| Path | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: stirail_rnet, stirail_bias, stirail_core, stirail_out, stirail_en, and the levels stirail_amp and stirail |
| benches/ | plain ngspice decks, one a bench, the shunt fixture, the channel copies that the two rejection decks share (reject_copies.spice), the crossing corners (crossings.toml) and the benches of the records outside CI (records.toml, and macro.toml on the extracted macro) |
| benches/measure/ | Python scripts that compute each bench's figures from its data, and offset_long.py, the long offset record's sigmas and bounds |
| layout/ | one layout script a leaf, rows.py, the row placement that they share, stirail.py, which places the leaves into the macro, lef.py, the generator of the macro's LEF abstract, and rules.py, the project's own measurement of rules LU.b and the wide-metal spacing |
| lef/ | the macro's LEF abstract, generated by layout/lef.py |
| signoff/ | sign-off configurations of the channel, of each drawn leaf and of the macro (stirail_top.toml), the copies of the locked limits, and the pending list |
| model/ | the channel model (stirail_model.py), its command bench (bench.py), its long records (records.py) and the offset model at each corner (corner_offset.py) |
| benches/model/ | the block decks that the model bench runs |
| tests/ | tests of the measurement scripts, the model, the records, the datasheet tables and rules.py (test inputs in tests/cases), and fault patches in tests/faults |
| doc/ | datasheet, design review, design notes, and the curves, tables and layout picture with their generators |

## 7 Running

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, KLayout and the ihp-sg13g2 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list,
`signoff/pending`, which is printed at the end of every test run.

On a fresh machine, from the project's root:

```
make sim          # main job: the function bench at tt, OUT against the shunt drop
.ci/run           # installs what the tests use, then runs make test
```

`make test` runs the tests with pytest, draws the five leaves and places
them into the macro (`make layout`, which writes build/gds/LEAF.gds and
build/gds/stirail.gds), measures the rules of each (`make rules`), then runs
`signoff run` whole on each leaf's configuration
(signoff/stirail_rnet.toml, stirail_bias.toml, stirail_core.toml,
stirail_out.toml and stirail_en.toml), on signoff/stirail.toml and on the
macro's signoff/stirail_top.toml, and prints `signoff/pending`. `make bench
BENCH=ac CORNER=ss_cold` runs one bench at one corner, and `make lef`
writes the macro's abstract again after a change of its layout. Outside CI,
`make crossings` runs the crossing corners, `make noise` the noise
estimate, `make records` the model's long records (offset over 1000
samples, bandwidth against common mode, settling against off time, and the
driver's least current on the schematic), `make offset-long` the offset
bench over 200 mismatch samples at tt and ff_hot with each sigma's 90%
upper bound, `make record-reject` the channel's CMRR over 30 mismatch
samples of the reject bench against the model, `make
record-rejection-sweep` the op-amp's CMRR and the PSRR from 10 Hz to
10 MHz at tt, `make record-cmstep` the common-mode step at tt for its
waveform, and `make record-macro` the ac and enable benches on the whole
extracted macro and on the leaves extracted apart.

The channel has no logic beyond the two transistor inverters of its enable
buffer, so no synthesis or place-and-route flow applies.

The datasheet's tables are written from a finished sign-off run by `python3
doc/characteristics.py build/signoff "RUN"`, and its curves by `doc/plots.py`,
one command for each source of data: `ci build/signoff/stirail/spec "RUN"`,
`records build/records "RUN"`, `rejection` with the reject_sweep run folder
and the model bench's model_parameters.json at tt, `cmstep` with the cmstep
run folder, and `offset-long` with the two folders of `make offset-long`.
The curves need matplotlib, which CI does not install.
