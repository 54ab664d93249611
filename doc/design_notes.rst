.. ==============================================================================
.. design_notes.rst    Design failures met while building, with fixes
.. ==============================================================================

=====================
Stirail design notes
=====================

1 Circuit
=========

Each note gives what failed, its cause and the fix. Figures come from the
schematic, in runs of ``signoff sim signoff/stirail.toml BENCH --corner C``.

1.1 Capacitive start-up invisible to a DC operating point
---------------------------------------------------------

The first start-up was a one-shot: the rising edge of en coupled a kick node
high through a cap_cmim, and the kick pulled pbias down. A DC operating point
never sees the edge, so the gm bench, which takes its bias from an operating
point, landed in the zero-current state (gm 0.015 uS at mid-rail, tt). The
start-up is now static. A long PMOS load holds node start high while nbias is
dead, xstartup pulls pbias down, and a sense NMOS on nbias pulls start low
once the bias runs. The load draws 0.21 to 0.25 uA over the corners, and Ib
is the same with and without the start-up to six digits.

1.2 Start-up node lifted above VDD
----------------------------------

With en_b on the gate of the long load, disabling a dead bias coupled node
start to 4.07 V on a 3.0 V supply, and the faulted run at ss_cold stopped
with "timestep too small". The long load now keeps its gate on VSS, and en_b
drives a small switch below it. Node start peaks at 3.03 V.

1.3 EN pin merged with the internal enable net
----------------------------------------------

SPICE node names ignore case, so the amplifier's EN pin and the enable
buffer's en output were one net, and stirail_en listed the same node twice as
a port. The second inverter drove the pin against the 1 kOhm source
resistance on every edge. The internal nets are now enable and enable_b.

1.4 Offset sigma over the limit from narrow rppd degeneration
-------------------------------------------------------------

The first offset run gave a sigma of 5.1 mV at mid-rail and 4.2 mV at VDD
(tt, 30 samples) against 4 mV. Runs with the kit's mismatch switched off
(mm_ok = 0) on all but one group of devices split the sigma at mid-rail as
follows.

.. list-table::
   :header-rows: 1

   * - Group with mismatch
     - Sigma at mid-rail (mV)
     - Sigma at VDD (mV)
   * - top-source rppd resistors
     - 3.79
     - 3.88
   * - bottom-mirror rppd resistors
     - 4.34
     - 2.34
   * - top-source PMOS
     - 1.31
     - 1.46
   * - bottom-mirror NMOS
     - 1.22
     - 1.19
   * - main n and p pairs
     - 0.75
     - 1.83
   * - rsil network
     - 0.01
     - 0.16

The degeneration resistors were 0.5 um wide, and rppd mismatch is set mostly
by its width error. A 40-seed run of single resistors of the same value gave
0.46% at 0.5 um and 0.09% at 2 um. The resistors are now 2 um wide (154 um
long at the top sources, 92 um at the bottom mirror). The sigma is now 2.68
and 2.12 mV at tt, 2.49 and 2.03 mV at ss_cold, and 2.92 and 2.26 mV at
ff_hot.

1.5 Output swing to VDD at the enable edge
------------------------------------------

In the enable bench at ss_cold, OUT rose from 1.46 V in power-down to 2.99 V
within 0.2 us of the EN edge and stayed near VDD for about 1 us before it
slewed to its final 2.30 V. The output source followed pbias at once, while
o1 and the driver gate were released from VSS, so nothing sank its current.
The enable bench now prints ``overshoot_mv``, the largest excursion of OUT
beyond its value 40 us after the edge in the direction of travel, and row
enable_overshoot holds it to 240 mV (10% of the 2.4 V span) at every corner.

Three attempts were made. The table gives the enable bench's figures on the
schematic at each corner, with the circuit before any change on the first
line.

.. list-table::
   :header-rows: 1

   * - Circuit
     - overshoot_mv at tt, ss_cold, ff_hot
     - settle_us at tt, ss_cold, ff_hot
   * - before
     - 1001.9, 701.7, 1297.5
     - 3.18, 3.72, 2.64
   * - 1, load gate through an RC
     - 701.4, 649.4, 558.4
     - 7.58, 12.07, 4.66
   * - 2, o1 preset to OUT by a timer
     - 633.7, 548.3, 604.7
     - 3.80, 4.92, 2.77
   * - 3, as 2 with a longer timer and the start-up switch above its load
     - below 0.01, 105.6, below 0.01
     - 4.22, 5.59, 3.09

Attempt 1 gave the load its own gate line, fed from pbias through 0.74 MOhm
of rhigh with a 1 pF cap_cmim to VDD and a switch to VDD in power-down. The
load's own gate capacitance made the ramp several microseconds long. While
the source was too weak to lift OUT to its final value, the core drove o1 to
its floor near 0.14 V, so o1 had about 1.5 V to climb before the driver sank
any current, and OUT passed its final value on the way (3.00 V at tt). The
bias start-up also pushed o1 up while the source was still off, and the
driver pulled OUT down to 0.32 V at ff_hot. settle_us missed its limit at
ss_cold.

Attempt 2 left the load on pbias and tied o1 to OUT through two PMOS
switches for a timer's length after the edge. The timer is an rhigh and
cap_cmim RC from enable, followed by two inverters. The stage then biases
itself where the driver sinks the source current, o1 is released at its
working level, and OUT approached its final value monotonically after the
release. In the first 30 ns, however, pbias fell to 1.65 V at tt (2.48 V once
settled), the source carried several times its current, and the preset stage
rose with it to 2.94 V. The cause lay in the start-up. The long load's
channel, charged to VDD behind its switch in power-down, lifted node start to
2.9 V within 5 ns of the edge (tt, before any change), so xstartup pulled
pbias far below its working level.

Attempt 3 moved the switch above the long load, so start now rises with the
load's current alone (to 1.6 V before the sense clears it), and lengthened
the timer resistor from 350 to 450 um for the slower start. pbias now falls
to 2.09 V at tt and 1.67 V at ss_cold (2.10 V once settled), and OUT peaks at
2.41 V at ss_cold during the preset. The preset is released 1.90, 2.98 and
1.15 us after the edge at tt, ss_cold and ff_hot, and OUT then rises
monotonically. This circuit is kept. With the start-up fault applied, the
enable bench at tt gives settle_us 40 and overshoot_mv 2400, and the startup
bench at tt gives idd_min_ua 4.8e-5.

The preset switches close before the bias runs. In that time the follower's
current source is off, so the driver gate is left near its threshold with
nothing to pull it down, and the driver pulls OUT down while the load is
still off. OUT dips from 1.74 V to 0.53 V at ff_hot and from 1.59 V to 1.40 V
at tt before it rises. The overshoot figure does not see this, because the dip
is against the direction of travel. Holding drive at VSS until nbias runs, or
closing the preset only once it runs, should remove the dip. Neither has been
simulated, because the three attempts were used.

The other rows were run once more with the kept circuit, on the schematic,
with the results below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Worst figure
   * - startup
     - tt, ss_cold, ff_hot
     - idd_min_ua 102.9 (ss_cold)
   * - powerdown
     - ff_hot at 85 C
     - ipd_na 5.09
   * - supply
     - tt
     - idd_ua 137.4
   * - loop
     - tt, ss_cold
     - pm 85.7 deg (pm_vdd, tt)
   * - ac
     - tt, ss_cold
     - bw 195.2 kHz (bw_mid, ss_cold), ratios 0.985 to 1.138
   * - function
     - tt
     - err_pct 0.062

2 Benches
=========

2.1 Power-down operating point of several copies
------------------------------------------------

A transient that begins with EN low needs an operating point in power-down,
where many core nodes have no DC path. One copy converged after source
stepping, but three copies together failed gmin and source stepping. Every
transient bench now ramps VDD from 0 V with EN low, so the power-down is
settled in the transient itself, and EN rises at 5 us.

2.2 A DC operating point finds the running bias
-----------------------------------------------

With the start-up held off, a DC operating point still found the running
bias at every corner, even with nodesets at the power-down levels on every
bias line, so the ac bench would pass a channel that never starts. The ac
bench now starts all nine copies in a transient from VDD = 0 with EN low, and
a copy whose OUT at 40 us lies more than 48 mV from REF + 20 vsense reads a
bandwidth of 0. The AC analysis itself still linearises at the DC operating
point, from the DC values of the same sources.

2.3 Start-up ramps that start without the start-up
--------------------------------------------------

Under the start-up fault, both supply-ramp cases of the startup bench start at
ff_hot, because pbias lags VDD by about 0.3 V during the ramp and seeds a
current that grows. The enable-toggle case stays dead at every corner, and
row startup takes the least current of the three cases, so the fault still
fails it. This is behaviour of the beta multiplier, not a bench error, and
it is kept as it is.

2.4 Enable toggle without a settled power-down
-----------------------------------------------

The startup bench's enable-toggle copy began with VDD up and EN low, so it
needed an operating point in power-down. At ss_cold on 3.6 V (the
slow_cold_high line of ``make crossings``) that operating point failed with
"timestep too small". The copy's supply now ramps from 0 V like the others,
and the case is kept as own row startup_slow_cold_high (107.96 uA).

2.5 ngspice control language
----------------------------

In a ``.control`` loop, ``v(xch_$copy.inp)`` reads ``$copy.inp`` as one
variable name, and the analysis ``ac lin 1`` gives scalars that cannot be
indexed. The figures are therefore computed by Python scripts under
``benches/measure``, which signoff runs after each deck as its post step.
Each script has known-answer tests in ``tests/test_measure.py``.

2.6 Test cases hidden by the ignore rule
---------------------------------------

The rule that keeps simulator data out of the repository (``*.dat``) also
kept the bad-input cases of ``tests/cases`` out, and the tests that expect an
error then passed on the error for a missing file. The ignore file now lets
``tests/cases`` through, and each of those tests checks the reason in the
error message.

3 Crossing runs
===============

``make crossings`` ran the ac, loop, enable, function and startup benches at
four crossings of the specification's ranges, on the schematic. The table
gives the worst figure of each bench there. Every row held, except the
startup bench at ss_cold and 3.6 V, which failed its operating point before
the fix of Section 2.4 and gave 107.96 uA after it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least bandwidth (kHz)
     - Ratios
     - Least phase margin (deg)
     - Settling (us)
     - Function error (% of 2.4 V)
     - Start-up current (uA)
   * - ss_cold at 85 C (slow hot)
     - 185.2
     - 0.995 to 1.099
     - 85.8
     - 3.96
     - 0.056
     - 135.0
   * - ff_hot at -40 C and 3.0 V (fast cold, low supply)
     - 294.5
     - 0.983 to 1.155
     - 85.6
     - 2.70
     - 0.067
     - 135.3
   * - ff_hot at 3.0 V (fast hot, low supply)
     - 274.2
     - 0.965 to 1.113
     - 85.0
     - 2.86
     - 0.134
     - 176.1
   * - ss_cold at 3.6 V (slow cold, high supply)
     - 198.9
     - 0.996 to 1.136
     - 86.3
     - 3.54
     - 0.079
     - 107.96

The sf and fs processes and the corners with passives opposite to the
transistors were not run, because the configuration defines no such corner
yet. They stand in the pending list.

4 Open figures
==============

The stretch row gm_flat reads 26.3% at tt (gm bench, schematic) against 8%.
The deviation peaks in the two transitions between one pair and both pairs,
where square law leaves a bump. The bandwidth ratios at the three common
modes of the rows stay within 0.96 to 1.14 at every corner. No attempt at
this row has been made yet.

5 CI
====

On a clean clone with an empty HOME, ``.ci/run`` took 115 s of wall time on
8 cores, of which the spec check took 72 s and the four faults 39 s. The
verdict was SIGNOFF OPEN, with rows model_cm0, model_mid and model_vdd open
because no model bench exists yet.
