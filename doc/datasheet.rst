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
corner. Every value comes from the clean-clone CI run at commit f260f4e, and
``doc/characteristics.py`` wrote the table from that run's values.

.. include:: characteristics.rst

The estimates below are records outside CI and are not rows of the
specification. The noise comes from .noise on the schematic at tt (``make
noise`` at commit f260f4e), after a check in the same target that the rsil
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
commit f89affa. The records are too long for CI and use the model, with the
transistor figures beside them for comparison. Their results are summarised
in the table below, failures included.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Record
     - Model
     - Transistors, extracted core
   * - bandwidth from 0 to VDD in 50 mV steps
     - tt 209.6 to 229.4 kHz, ss_cold 176.1 to 199.5 kHz, ff_hot 254.8 to
       276.6 kHz, the least at 1.10 V at every corner, greatest over least
       1.09 to 1.13
     - the model bench's three common modes at each corner, 4 to 7% above
       the model (Section 8.3)
   * - offset sigma at tt
     - 2.90, 2.90 and 2.87 mV at 0 V, VDD/2 and VDD, 1000 samples
     - 1.65 mV at VDD/2 and 3.24 mV at VDD, 30 samples, so the mid-rail
       figure lies 43% below the model
   * - settling at tt after 1 to 30 us off
     - 4.53 us at every off time
     - 4.37 us at every off time, no overshoot

The offset model takes the kit's mismatch of each device of the core at its
operating point on the schematic (a records bench), referred to the input
through the total input gm. The top sources and the bottom mirror carry 92%
of its variance at mid-rail. A sigma of 30 samples is itself uncertain by
about 13%. Earlier runs of the same bench gave 3.08 mV at mid-rail on the
schematic and 2.48 mV on the extracted core with another draw (Stirail design
notes, Section 3.4), so the low mid-rail figure above is taken to come from
the draw.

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
settled channel was disabled (row settle_repeat). Because every enable runs
the whole preset, the settling time does not depend on the time spent in
power-down (4.37 us at tt after 1 to 30 us off, Section 5).

The average supply current follows the duty cycle D as D idd + (1 - D) ipd.
For a conversion every 1 ms with EN high for 12 us (10 us of settling and 2 us
of sampling), D is 1.2%. With the supply current of 138.2 uA at tt and the
greatest power-down current of 4.75 nA (ff_hot, 85 C) from the CI run of
Section 4, the average is 1.66 uA.

7 Layout
========

The input and summing core (stirail_core) is drawn by ``layout/stirail_core.py``,
a klayout.db script that places the kit's PCells in rows and joins them with
straight wires. Each row has a substrate or n-well tie strip along it, Metal3
tracks run in the channels between rows, and Metal4 trunks carry the nets and
the labelled ports beside the rows. The core measures 27,605 um^2 with 1.41 pF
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
A0 = gm r_o1 gm2 r_out, so p1 is the same at every common mode. The output
pole is p2 = gm2/C_out, where C_out is the capacitance at OUT with o1 held,
which holds the 10 pF, the network, Cc and the output devices. The gain error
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
       1 mHz and A0 p1 where the gain falls through 21, so Cc = gm_mid/(A0 p1)
       carries the cap_cmim corner and never the netlist's value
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
commit f260f4e (``doc/characteristics.py`` wrote the table).

.. include:: agreement.rst

The model reads 4 to 7% low at every corner. The loop's phase at crossover
is about 3 degrees further behind than its two poles give, because a
pole-zero doublet of the core (its mirror) and the pole of the network at the
op-amp inputs are not in T(s), so the model's loop is slightly damped and its
bandwidth low. Under the extra-pair fault the model's ratios (2.11 and 2.14 at
tt) lie within 4% of the transistors' (2.20 and 2.22), so the model's own rows
catch the fault.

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
f260f4e, which took 872 s on 8 cores, both ended in SIGNOFF PASS.

The faults below are patches that signoff applies to a copy of the project.
Each must fail the row that it names, and the table gives the figure that
caught it in that run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - startup_held_off_startup, _settle, _bw_mid
     - the start-up device held off
     - rows startup (1.23 uA at tt), settle (40 us, a dead channel) and
       bw_mid (0 kHz)
   * - extra_pair_tail_4ib
     - the extra n pair's tail mirrored at 4Ib, in the schematic and the
       drawn row
     - row bw_ratio_cm0 on the transistors (1.96 to 2.28)
   * - extra_pair_tail_4ib_model
     - the same patch
     - own row model_ratio_cm0 on the model (1.94 to 2.14)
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
