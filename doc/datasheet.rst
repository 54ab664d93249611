.. ==============================================================================
.. datasheet.rst    Stirail current-sense channel datasheet
.. ==============================================================================

=============================================
Stirail current-sense channel, IHP SG13G2
=============================================

1 Description
=============

Stirail is a high- and low-side current-sense channel for a power-management
chip, built from sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 85 C. A
difference amplifier of gain 20, made of four rsil resistors around a 1.5 V
reference (REF), turns a shunt drop of -60 to +60 mV into 0.3 to 2.7 V at
OUT. The shunt common mode may lie anywhere from ground to VDD, so the op-amp
inputs follow (20 vcm + REF)/21 from 0.07 V to within 0.1 V of VDD.

The op-amp has a constant-gm rail-to-rail input stage. An n pair and a p pair
work in parallel, each with a 4Ib tail. Extra n and p current-switch pairs,
driven by the same inputs with their drains shorted, steer 3Ib of each tail
away where both main pairs conduct, so the total gm stays near that of one
pair at 4Ib. The closed-loop bandwidth is gm over the Miller capacitor divided
by the noise gain of 21, so it holds across the common-mode range. A summing
folded cascode adds the two pairs' currents into o1, and an NMOS level shift
drives a class-A common-source output with a cap_cmim Miller capacitor. A beta
multiplier with a static start-up biases every block. EN powers the channel
down. After each EN edge a preset holds the output stage at its own working
point until a delay has run out, which a copy of the bias current charges
once the bias is ready, so OUT approaches its final value without a swing to
a rail.

The channel has no logic beyond the two inverters of the enable buffer, which
are drawn from transistors in stirail_en, so no synthesis or place-and-route
flow applies to it.

The block diagram below shows the network, the op-amp's four blocks and the
enable path.

::

            R3 5k              R4 100k
     INP ---/\/\---+----------/\/\/\---- REF
                   | xp
                   +--[+ stirail_core  o1 --> stirail_out      ]--+---- OUT (10 pF)
                   +--[- pairs, switches,      follower, CS, Cc ]  |
                   | xn  summing cascode                           |
     INN ---/\/\---+----------/\/\/\-------------------------------+
            R1 5k              R2 100k
     EN ---> stirail_en ---> enable, enable_b ---> stirail_bias ---> bias lines

The blocks are one hand-written SPICE subcircuit each, as the table lists.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - stirail_rnet
     - R1 and R3 one 5 kOhm rsil unit each, R2 and R4 twenty units in series
   * - stirail_bias
     - NMOS beta multiplier with an rppd resistor, start-up, bias mirrors,
       power-down switches
   * - stirail_core
     - main pairs, current-switch pairs, summing folded cascode with
       degenerated top sources and bottom mirror (drawn)
   * - stirail_out
     - level shift, NMOS driver, PMOS source, Miller capacitor, preset with
       its bias-current delay, driver hold
   * - stirail_en
     - two HV inverters for enable and enable_b

2 Pins
======

The channel has seven pins.

.. list-table::
   :header-rows: 1
   :widths: 10 12 28 50

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - INP
     - input
     - -0.03 V to VDD + 0.03 V
     - supply side of the shunt, through R3
   * - INN
     - input
     - -0.03 V to VDD + 0.03 V
     - load side of the shunt, through R1
   * - REF
     - input
     - 1.5 V
     - output reference, through R4
   * - OUT
     - output
     - 0.3 to 2.7 V into 10 pF
     - REF + 20 (INP - INN), high impedance in power-down
   * - EN
     - input
     - 0 or VDD
     - high enables the channel

3 Operating conditions
======================

Every figure of Section 4 holds within the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corner of the sign-off
   * - supply VDD
     - 3.0 to 3.6 V
     - 3.3 V tt, 3.0 V ss_cold, 3.6 V ff_hot
   * - temperature
     - -40 to 85 C
     - 27 C tt, -40 C ss_cold, 85 C ff_hot
   * - REF
     - 1.5 V, source resistance 10 Ohm
     -
   * - shunt common mode vcm
     - 0 V to VDD
     - 0, VDD/2 and VDD
   * - shunt drop vsense
     - -60 to +60 mV
     - -60, 0 and +60 mV in the bandwidth rows
   * - load at OUT
     - 10 pF
     -
   * - EN
     - 0 V or VDD through 1 kOhm, 10 ns edges
     -

The process corners are tt with typical passives, ss with wcs resistors and
capacitors (ss_cold) and ff with bcs passives (ff_hot).

4 Electrical characteristics
============================

Each row below is a row of the specification or an own row of the
configuration, with its limit, the least and greatest value over the three
corners and over every copy that its bench prints, and the value nearest the
limit with its corner. A figure from a channel bench comes from the
transistors, with the core simulated from its extracted layout (capacitance
only) and the other blocks on their schematics. The model rows compare the
model's bandwidth with that of the same transistor channel at the same
corner. Every value comes from the clean-clone CI run at commit 09725c5, and
``doc/characteristics.py`` wrote the table from that run's values. Own row
enable_repeat_dip is missed at ff_hot and stands in the pending list
(Section 9).

.. include:: characteristics.rst

The rejection figures at 100 kHz and the deviation at a common-mode step are
printed by the same CI run without a row. The table gives the least
rejection and the largest deviation over the three corners (reject and
cmstep benches, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 48 20 32

   * - Figure
     - Value
     - Corner
   * - op-amp CMRR at 100 kHz, nominal network, 0 V, VDD/2, VDD
     - 73.0, 60.6, 72.7 dB
     - ss_cold, ss_cold, ff_hot
   * - PSRR at 100 kHz, 0 V, VDD/2, VDD
     - 47.9, 48.1, 50.1 dB
     - ff_hot, ss_cold, ss_cold
   * - OUT's deviation after a common-mode step from 0 V to VDD
     - 958.5 mV
     - ff_hot
   * - OUT's deviation after a common-mode step from VDD to 0 V
     - 1113.4 mV
     - ff_hot

The channel's own CMRR is set by the ratio error delta of R2/R1 against
R4/R3, as 20 log10(21 / abs(delta)), and not by the op-amp. The model's
ratio sigma of 0.195% gives 84.1 dB for the median part and 71.1 dB at
3 sigma. ``make record-reject`` (30 mismatch samples of the reject bench at
tt, extracted core, at commit 3520a31) gave a median of 84.5, 77.2 and
79.9 dB and a 3-sigma figure of 71.4, 64.7 and 67.9 dB at 0 V, VDD/2 and
VDD over the 28 samples whose AC operating point was the started state.

The long offset record, ``make offset-long`` at commit bd547b2 (200
mismatch samples on the extracted core, which differs from the final
circuit only in the size of the ptop replica), gave the sigmas below, each
with its one-sided 90% upper bound from the chi-square distribution.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Common mode
     - Sigma
     - 90% upper bound
   * - tt
     - VDD/2
     - 1.482 mV
     - 1.585 mV
   * - tt
     - VDD
     - 2.089 mV
     - 2.234 mV
   * - ff_hot
     - VDD/2
     - 1.547 mV
     - 1.655 mV
   * - ff_hot
     - VDD
     - 2.191 mV
     - 2.344 mV

The estimates below are records outside CI and are not rows of the
specification. The noise comes from .noise on the schematic at tt (``make
noise`` at commit f260f4e, before the core was resized, and not run again),
after a check in the same target that the rsil
and rppd resistors make thermal noise in ngspice (measured over 4kTR, 1.0001
and 1.0005). ngspice has no noise in transient, so the noise is an estimate
from small-signal analysis at the mid-rail operating point.

.. list-table::
   :header-rows: 1
   :widths: 48 20 32

   * - Estimate
     - Value
     - Source
   * - input-referred noise density at 1 kHz
     - 289 nV/sqrt(Hz)
     - make noise, tt, schematic
   * - input-referred noise density at 10 kHz
     - 141 nV/sqrt(Hz)
     - make noise, tt, schematic
   * - input-referred noise, 10 Hz to 225 kHz
     - 62.4 uV rms
     - make noise, tt, schematic
   * - output noise, 10 Hz to 100 MHz
     - 1.56 mV rms
     - make noise, tt, schematic

A one-off listing of ngspice's noise contributions at tt, which was not kept,
gave the folded cascode's top sources and bottom mirror with their rppd
resistors about 85% of the output noise power, and the input pairs about
13%. Flicker noise dominates below about 10 kHz.

5 Typical curves
================

Each curve names the run and the view that made it. ``doc/plots.py`` drew
them from the data of the CI run of Section 4 and of ``make records`` at
commit 09725c5. The records are too long for CI and use the model, with the
transistor figures beside them for comparison. Their results are summarised
in the table below, failures included.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Record
     - Model
     - Transistors, extracted core
   * - bandwidth from 0 to VDD in 50 mV steps
     - tt 220.7 to 242.2 kHz, ss_cold 183.2 to 208.2 kHz, ff_hot 273.4 to
       298.2 kHz, the least at 1.10 V at every corner, greatest over least
       1.09 to 1.14
     - the model bench's three common modes at each corner, 3 to 9% above
       the model (Section 8.3)
   * - offset sigma at tt
     - 1.67, 1.74 and 2.10 mV at 0 V, VDD/2 and VDD, 1000 samples
     - 1.66 mV at VDD/2 and 1.93 mV at VDD, 30 samples
   * - settling at tt after 1 to 30 us off
     - 3.17 us at every off time
     - 2.57 to 2.59 us at every off time, 53 mV of overshoot

The offset model takes the kit's mismatch of each core device at its
operating point on the schematic (a records bench), referred to the input
through the total input gm. The bottom mirror carries 61% of its variance at
mid-rail and the n pair 63% at VDD. A sigma of 30 samples is itself
uncertain by about 13%, and the long offset record of Section 4, with 200
samples, lies within 2% of the model at VDD and 14 to 15% under it at
mid-rail. The model's settling lies 0.6 us above the transistors', because
the loop starts while the bias lines still settle and OUT then approaches
its final value faster than the closed-loop pole alone would move it.

.. image:: closed_loop_response.png

.. image:: bandwidth_common_mode.png

.. image:: gm_common_mode.png

.. image:: transfer_error.png

.. image:: enable_settling.png

.. image:: offset_histogram.png

.. image:: settling_off_time.png

6 Application
=============

6.1 Shunt connection
--------------------

INP goes to the supply side of the shunt and INN to its load side, so that a
load current that flows from INP to INN raises OUT above REF. In a high-side
connection the shunt sits between the supply rail and the load, and its
common mode lies near VDD. In a low-side connection it sits between the load
and ground, and its common mode lies near 0 V. Both need nothing else,
because the input stage works from rail to rail. The sense traces should be
routed as a pair from the shunt's own terminals. Each 1 Ohm of trace
resistance in series with R1 or R3 (5 kOhm) changes the ratio by 0.02%.

6.2 Reference
-------------

REF drives R4 and R3 in series to INP, so it carries (REF - INP)/105 kOhm,
14 uA out of REF at vcm = 0 and 20 uA into it at vcm = 3.6 V. A REF of 1.5 V
centres the -60 to +60 mV range on 0.3 to 2.7 V. REF also sets OUT for zero
current, so an error in REF appears at OUT unchanged. The source resistance
of REF adds to R4 alone, so each 10 Ohm there is a ratio error of 0.01%, which
gives an offset of 0.01% of (vcm - REF)/21 (at most 10 uV).

6.3 Duty cycling from EN
------------------------

With EN low every bias line goes to its rail, the preset's delay is cleared
and OUT floats at the INN side of R2, toward which it decays with a time
constant of about 1.1 us. OUT is valid once it has settled after the EN
rising edge. The sign-off bounds that time at 10 us to 1% with 40 mV at
mid-rail, both from a settled power-down (row settle) and 1 us after a
settled channel was disabled (row settle_repeat), and an own row holds it at
4 us (settle_fast). Because every enable runs the whole preset, the settling
time does not depend on the time spent in power-down (2.57 to 2.59 us at tt
after 1 to 30 us off, Section 5). While the preset acts, OUT moves toward
the output stage's own level near 1.5 V. From a settled power-down at
mid-rail that dips OUT by up to 213 mV (ff_hot), and 1 us after a settled
channel at 2.3 V was disabled by up to 477 mV, against the 240 mV of own row
enable_repeat_dip, which is missed and pending.

The average supply current follows the duty cycle D as D idd + (1 - D) ipd.
For a conversion every 1 ms with EN high for 12 us (10 us of settling and 2 us
of sampling), D is 1.2%. With the supply current of 139.5 uA at tt and the
greatest power-down current of 4.79 nA (ff_hot, 85 C) from the CI run of
Section 4, the average is 1.68 uA.

7 Layout
========

The input and summing core (stirail_core) is drawn by ``layout/stirail_core.py``,
a klayout.db script that places the kit's PCells in rows and joins them with
straight wires. Each row has a substrate or n-well tie strip along it, Metal3
tracks run in the channels between rows, and Metal4 trunks carry the nets and
the labelled ports beside the rows. The core measures 43,755 um^2 with 2.35 pF
of extracted wiring (signoff's LVS and extraction figures in the CI run of
Section 4). The other blocks are not drawn.

The matching that the core needs is drawn as the table lists.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Devices
     - Arrangement
   * - main n pair and n switch pair
     - two rows of 1.7 um fingers, the second the first reversed, so that
       all four devices share one centroid, with dummies at both ends
   * - main p pair and p switch pair
     - the same, with 7 um fingers
   * - n and p tails with their switch tails
     - interdigitated, with dummies
   * - n and p cascodes
     - ABBA
   * - top sources
     - twenty units of 10 by 5 um interdigitated ABBA, with dummies
   * - top-source rppd
     - each resistor in four series segments of 6 by 115 um, ABBAABBA in
       eight rows
   * - bottom-mirror rppd
     - each resistor in two series segments of 4 by 115 um, ABBA in four
       rows
   * - bottom mirror
     - units of 20 by 7 um, ABBAABBA, with dummies

The core's ports are labelled on Metal4 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - VDD, VSS
     - supply and ground, with the n-well and substrate ties
   * - inp, inn
     - op-amp inputs from the network (xp, xn)
   * - o1
     - summing node to stirail_out
   * - nbias, pbias, ptop, ncas, pcas
     - bias lines from stirail_bias

``doc/layout_picture.py`` draws the picture below from the GDS that ``make
layout`` writes.

.. image:: layout.png

8 Model
=======

8.1 Equations
-------------

The model (``model/stirail_model.py``) describes the loop by two poles. The
loop gain is T(s) = beta A0 / ((1 + s/p1)(1 + s/p2)) with beta = R1/(R1 + R2),
and the channel's gain is (R2/R1) T/(1 + T). The op-amp input common mode is
vcm (1 - beta+) + REF beta+ with beta+ = R3/(R3 + R4). At that common mode the
core's gm sets the gain-bandwidth A0 p1 = gm(vcm)/Cc and the DC gain
A0 = gm r_o1 gm2 r_out, so p1 is the same at every common mode. The second
pole p2 gives the open loop's simulated phase lag at the crossover,
p2 = omega/tan(lag - atan(omega/p1)), so that it carries the core's doublets
as well as the output stage. The output stage's own pole gm2/C_out, where
C_out is the capacitance at OUT with o1 held, is printed beside it. The gain error
is -1/(1 + beta A0). The input-referred offset is
vos_amp 21/20 + delta (vcm - REF)/21, where vos_amp reaches OUT with the noise
gain of 21 and delta is the ratio error of R2/R1 against R4/R3. Its records
draw vos_amp from the kit's mismatch of each core device, which the kit draws
per device, so that a pair's difference carries sqrt(2). The settling time after EN is t_start + abs(step)/slew +
ln(abs(step)/band)/(2 pi f3dB), with a band of 1% of the final OUT.

8.2 Parameters
--------------

Every parameter comes from a block simulation that the model bench makes at
the corner of its run, through the corner's header and netlist, as the table
lists. The core in that netlist is the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Deck
     - Taken from
   * - gm(vcm)
     - benches/gm.sp
     - short-circuit current of the core into a held o1 at 1 kHz, 50 mV
       steps of the op-amp common mode
   * - A0, Cc
     - benches/model/openloop.sp
     - open-loop gain of the op-amp loaded by the network and 10 pF, A0 at
       1 mHz, A0 p1 where the gain falls through 21 and the phase lag p2
       there, so Cc = gm_mid/(A0 p1) carries the cap_cmim corner and never
       the netlist's value
   * - gm2, r_out, C_out
     - benches/model/output.sp
     - output stage with o1 driven and OUT held (gm2), then OUT driven with
       o1 held (r_out at 1 kHz, C_out at 1 MHz)
   * - beta, beta+
     - benches/model/network.sp
     - DC transfer of the rsil network at the corner
   * - slew currents
     - benches/model/slew.sp
     - core current into o1 held at its working level, inputs 0.3 V apart
       each way
   * - t_start
     - benches/model/start.sp
     - EN edge to the later of the bias reference at 90% and the preset
       release
   * - transistor bandwidth
     - benches/model/closed.sp
     - the channel's ac response at vsense 0, three common modes

8.3 Agreement
-------------

The agreement of the model's bandwidth with the transistors' at each corner
is given in the table below, from the model bench of the clean-clone CI run at
commit 09725c5 (``doc/characteristics.py`` wrote the table).

.. include:: agreement.rst

The model reads 3 to 9% low at every corner, most at ff_hot with the common
mode at VDD. The pole of the network at the op-amp inputs is not in T(s),
and it lags the loop by about 1.5 degrees more at the crossover, so the
model's loop is slightly damped and its bandwidth low. Under the extra-pair
fault the model's own rows catch the fault (model_ratio_cm0 1.96 to 2.13 in
the CI run).

9 Verification
==============

CI (``.ci/run``) installs pytest, numpy and KLayout's Python module, then runs
``make test``. It runs the tests of the measurement scripts, the model, the
rule script and the records, draws the core, measures the two own rules
(LU.b and the wide-metal spacing), and runs ``signoff run`` whole on
``signoff/stirail_core.toml`` and ``signoff/stirail.toml``. The first checks
DRC, LVS and extraction of the core and row function on the extracted core.
The second runs every bench of Section 4 at tt, ss_cold and ff_hot, the
offset rows with 30 mismatch samples at each, and the faults. Only a run whose
last line is SIGNOFF PASS is signed off. In the clean-clone CI run at commit
09725c5, which took 801 s on 8 cores, the core's configuration ended in
SIGNOFF PASS and the channel's in SIGNOFF OPEN, because own row
enable_repeat_dip is missed at ff_hot and stands in the pending list.

The faults below are patches that signoff applies to a copy of the project.
Each must fail the row that it names, and the table gives the figure that
caught it in that run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - startup_held_off_startup, _settle, _bw_mid, _opamp_cmrr_mid
     - the start-up device held off
     - rows startup (1.27 uA at tt), settle (40 us, a dead channel), bw_mid
       (0 kHz) and own row opamp_cmrr_mid_1k (0 dB, a copy that never
       started)
   * - extra_pair_tail_4ib
     - the extra n pair's tail mirrored at 4Ib, in the schematic and the
       drawn row
     - row bw_ratio_cm0 on the transistors (2.00 to 2.41)
   * - extra_pair_tail_4ib_model
     - the same patch
     - own row model_ratio_cm0 on the model (1.96 to 2.13)
   * - core_finger_swapped
     - a finger of the main n pair swapped with the switch pair's in the
       drawn row
     - LVS of the core

Outside CI, ``make crossings`` runs the shortest benches at the crossings of
process, passives, supply and temperature, ``make noise`` gives the estimates
of Section 4, and ``make records`` gives the model's long records of
Section 5. The pending list, ``signoff/pending``, holds what is not yet
built or bounded, as the table lists.

.. include:: pending.rst
