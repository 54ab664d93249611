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
long at the top sources, 92 um at the bottom mirror). The sigma was then 2.68
and 2.12 mV at tt, 2.49 and 2.03 mV at ss_cold, and 2.92 and 2.26 mV at
ff_hot. Section 1.5 gives the figures of the present input stage.

1.5 Input-stage gm not flat over the common mode
------------------------------------------------

The first input stage gave 16.2 uS with the p pair alone, 16.3 uS at mid-rail
and 18.5 uS with the n pair alone, with peaks of 19.2 and 20.6 uS in the two
transitions (gm bench, tt). Row gm_flat read 26.3% against 8%, and
ac.ratio_vdd read 1.138 at tt. There were two causes. From the mid-rail
current to the 4Ib current a device's gm grows 2.27 times in the n pair but
only 2.0 times in the p pair, so the n pair alone was 14% stronger than the p
pair alone. Each switch device also had the size of its main device while it
carries three times the current, so it needed about 0.2 V more overdrive. In
each transition the main pair reached its full current before the switch pair
had steered its 3Ib, and for a while both main pairs ran above Ib.

The n pair is now narrower, so that both pairs give the same gm at 4Ib, and
each switch device is three fingers of its main device. The table lists the
devices that changed. L, the tails and the summing cascode are unchanged.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - xn_inp, xn_inn
     - w=4.2u l=12u ng=1
     - w=3.2u l=12u ng=1
   * - xswitch_n_inp, xswitch_n_inn
     - w=4.2u l=12u ng=1
     - w=9.6u l=12u ng=3
   * - xswitch_p_inp, xswitch_p_inn
     - w=14u l=12u ng=1
     - w=42u l=12u ng=3

In square law a pair's gm goes as the square root of its current, so two
balanced pairs give a flat gm when sqrt(4 - Is) + sqrt(Im) = 2, with Im the
current of the main pair that turns on and Is the current that its switch
pair steers, both in units of Ib. A switch pair three times as wide as its
main pair runs at the same current density, so the two reach full current at
the same gate voltage. With Is = 3 Im square law still leaves a bump of 15.5%
at Im = Ib/3. Two effects flatten it. The switch pair starts first, because
the main pair's source sits about 80 mV up on a tail that already carries the
other switch pair's 3Ib, while the switch pair's own tail is empty. In
moderate inversion the gm of the main device at small current is also held
below I/(n UT), far under the square-law value.

What square law does not give is the mid-rail value. Each main pair gets the
difference of a 4Ib and a 3Ib tail at mid-rail. At tt the n pair carries
2.39 uA there and 10.16 uA alone at the VDD rail, a step of 4.25 rather than
4, because the 2 um tails carry more current at the higher drain voltage of
the rail. The p pair's step is 4.01. Over its step the n device's gm grows
2.26 times, more than the 2.06 of square law, because it is still in moderate
inversion at mid-rail, and the p device's gm grows 2.03 times. With the pairs
balanced at 4Ib, mid-rail therefore lies 6 to 7% under the single-pair
plateaus, and no width of the pairs removes it.

The figures were predicted with a hand model of the input stage that solves
its four tail nodes from single-device DC curves of the kit (Id against Vgs
and Vsb for the pair finger widths, Id against Vds for the four tails, each
corner), so moderate inversion and channel-length modulation enter as they
are. On the first design it matched the gm bench within 0.6% at every point
of the sweep at tt, ss_cold and ff_hot. Over n widths of 3.1 to 3.2 um, p
widths of 13.4 to 14 um and switch width ratios of 2.5 to 3.5 the model gave
7.5 to 7.7% at tt, so the sizing below is at the floor that mid-rail sets.

One design attempt was made. The table gives the gm bench figures at tt
(schematic) before and after it, with the prediction, and the ac bench's
ratios at tt over its three output levels.

.. list-table::
   :header-rows: 1

   * - Design
     - p alone (uS)
     - Mid-rail (uS)
     - n alone (uS)
     - Least (uS, at V)
     - Greatest (uS, at V)
     - dev_pct
     - ratio_cm0
     - ratio_vdd
   * - first design
     - 16.19
     - 16.28
     - 18.49
     - 16.19 at 0.07
     - 20.57 at 2.27
     - 26.3
     - 0.985 to 0.987
     - 1.135 to 1.138
   * - attempt 1, predicted
     - 16.21
     - 15.19
     - 16.29
     - 14.95 at 1.12
     - 16.35 at 0.47
     - 7.7
     - not predicted
     - not predicted
   * - attempt 1, run
     - 16.19
     - 15.18
     - 16.27
     - 14.95 at 1.12
     - 16.34 at 0.47
     - 7.62
     - 1.064 to 1.066
     - 1.060 to 1.063

The greatest gm now lies on the p pair's own plateau, which rises by 1% from
the lowest common mode to 0.47 V, and the low transition reaches the same
16.34 uS at 0.77 V. The least lies at 1.12 V, where the n switch pair has
steered its 3Ib slightly ahead of the n main pair's turn-on. Attempt 1 is kept,
and the two attempts left were not used, because the model promised no
sizing a gain beyond its own error.

The kept design gives the gm figures below at the three corners (gm bench,
schematic). Row gm_flat holds at tt only. The model had predicted each gm
value at the three corners within 0.7%.

.. list-table::
   :header-rows: 1

   * - Corner
     - p alone (uS)
     - Mid-rail (uS)
     - n alone (uS)
     - Least (uS, at V)
     - Greatest (uS, at V)
     - dev_pct
   * - tt
     - 16.19
     - 15.18
     - 16.27
     - 14.95 at 1.12
     - 16.34 at 0.47
     - 7.62
   * - ss_cold
     - 15.51
     - 14.15
     - 15.10
     - 13.94 at 1.12
     - 15.76 at 0.57
     - 11.42
   * - ff_hot
     - 17.24
     - 16.49
     - 17.47
     - 16.22 at 1.12
     - 17.51 at 3.32
     - 6.15

The locked rows that the change can move were run with the kept design, on
the schematic, with the results below. Against runs of the first design the
least bandwidth fell from 195.2 to 182.6 kHz (ac bench, bw_mid at ss_cold)
with the 7% lower mid-rail gm, and the offset sigma at mid-rail rose from
2.92 to 3.16 mV (offset bench, ff_hot, 30 samples). That rise is expected
from the lower gm, to which the current sources' mismatch is referred, and
from the n pair's area falling from 50 to 38 um^2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
   * - ac
     - tt
     - bandwidth 218.3 to 238.5 kHz, ratio_cm0 1.064 to 1.066, ratio_vdd
       1.060 to 1.063
   * - ac
     - ss_cold
     - bandwidth 182.6 to 204.4 kHz, ratio_cm0 1.097 to 1.099, ratio_vdd
       1.059 to 1.060
   * - ac
     - ff_hot
     - bandwidth 265.7 to 288.8 kHz, ratio_cm0 1.040 to 1.044, ratio_vdd
       1.046 to 1.048 (at 3.0 V, 260.7 kHz least, ratios 1.040 to 1.063)
   * - loop
     - tt
     - phase margin 85.7 to 86.3 deg
   * - offset
     - tt
     - sigma 2.89 mV at mid-rail, 2.43 mV at VDD (30 samples)
   * - offset
     - ss_cold
     - sigma 2.67 mV at mid-rail, 2.31 mV at VDD (30 samples)
   * - offset
     - ff_hot
     - sigma 3.16 mV at mid-rail, 2.61 mV at VDD (30 samples)
   * - function
     - tt
     - largest error 0.062% of 2.4 V

With the extra-pair fault patch applied to a copy, the ac bench at tt gives
ratio_cm0 of 2.15 to 2.25, so row bw_ratio_cm0 still catches the fault.

1.6 Output swing to VDD at the enable edge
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
is against the direction of travel. Section 1.7 holds drive at VSS until the
bias runs.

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

1.7 Dip of OUT at the enable edge
---------------------------------

With the preset of Section 1.6, OUT still fell before it rose, from 1.74 V
to 0.56 V at ff_hot (enable bench, extracted core). The preset closes at the
edge, before the bias runs, so the follower's current source is off, drive
sits near threshold, and the driver discharges OUT while the output source
is still off. drive is now held at VSS until pbias turns the output source
on. A 1 Ib copy of pbias pulls node ready up against a 0.2 Ib copy of
nbias, and an inverter of ready drives a switch on drive. The dip is now
275 mV at ff_hot, 14 mV at tt and 5 mV at ss_cold, and overshoot_mv and
settle_us read 0, 112 mV and 0 and 4.36, 5.74 and 3.20 us at tt, ss_cold
and ff_hot (enable bench, extracted core). The enabled supply current rises
by about 0.5 uA. Row enable_overshoot, like the overshoot figure itself,
does not bound a dip against the direction of travel.

The two preset switches in series then kept the ac bench's nine copies from
a DC operating point at ss_cold on 3.6 V (gmin and source stepping failed),
so every copy read a bandwidth of 0 there, although its start-up transient
was live. One copy alone converged, and so did nine with either switch
removed. A single switch now ties o1 to OUT, gated by a NAND of enable and
the timer, which also keeps OUT free in power-down. The ac bench then gives
at least 188.3 kHz and ratios of 1.067 to 1.072 there, and the enable bench
gives a dip of 256 mV at ff_hot, an overshoot of 45 mV at ss_cold, and
settle_us of 4.35, 5.74 and 3.19 us at tt, ss_cold and ff_hot (extracted
core).

1.8 Narrow fingers of the drawn input rows
------------------------------------------

The drawn core splits each main n device into two units, one in each of its
two rows, and with w=3.2u each unit was a 1.6 um finger. The narrow finger
lowered the n pair's gm against the 3.2 um single finger of the schematic,
so on the extracted core the n pair alone gave 15.94 uS against 16.26 uS for
the p pair, and row gm_flat read 8.79% at tt (gm bench). The schematic now
gives each main device and each switch device the fingers that are drawn
(xn_inp and xn_inn w=3.4u ng=2, xswitch_n_inp and xswitch_n_inn w=10.2u ng=6,
the p devices ng=2 and ng=6 at their widths), and the n fingers are 1.7 um
wide. Row gm_flat reads 7.47% at tt on the extracted core, with 16.26 uS for
the p pair alone, 15.27 uS at mid-rail and 16.41 uS for the n pair alone.
This is the second attempt at the row.

1.9 Output swing to VDD after a short off time
----------------------------------------------

The model's settling record re-enables four channel copies after 1, 3, 10
and 30 us off (records bench enable_repeat, tt). After 1 us off, OUT swung to
VDD about 0.2 us after the edge and passed its final value by 995 mV. The
preset timer (1.3 MOhm and 1.9 pF) had not discharged through its resistor,
so the preset was skipped while o1 restarted from VSS, the case that the
preset exists for. After 3 us off the channel settled in 1.87 us, helped by
bias lines that had not yet discharged. An NMOS (xtimer_clear) now clears
the timer in power-down, so every enable runs the whole preset. The records
bench then gives 4.36 to 4.37 us at tt, 5.76 us at ss_cold and 3.21 us at
ff_hot at every off time, with at most 33 mV of overshoot. The enable bench
now also re-enables a second copy 1 us after it was disabled from a settled
state, held by own rows settle_repeat and enable_repeat_overshoot. Without
xtimer_clear that copy reads 995.4 mV at tt and fails enable_repeat_overshoot
(one run on a copy of the project).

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
----------------------------------------

The rule that keeps simulator data out of the repository (``*.dat``) also
kept the bad-input cases of ``tests/cases`` out, and the tests that expect an
error then passed on the error for a missing file. The ignore file now lets
``tests/cases`` through, and each of those tests checks the reason in the
error message.

3 Layout
========

3.1 Script errors that klayout reports as success
-------------------------------------------------

``klayout -zz -r`` ends with status 0 when the script raises SystemExit, and
prints nothing. The layout script raises RuntimeError instead, which klayout
reports with status 1, and ``make layout`` removes the GDS before the run and
fails when none was written.

3.2 First DRC run
-----------------

The first drawing broke four rules of the kit's deck. The table gives each
with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Rule
     - Cause
     - Fix
   * - M1.d, Metal1 area of 0.09 um^2
     - gate pads of 0.28 by 0.28 um
     - pads of 0.32 by 0.30 um
   * - V1.c1, Metal1 endcap of Via1
     - Via1 on those pads had 0.045 um on every side
     - the larger pads give 0.065 and 0.055 um
   * - M4.d, Metal4 area of 0.144 um^2
     - trunks of ports that reach one channel only
     - every trunk reaches 0.5 um past its last track
   * - NW.e1, NWell enclosure of the n-well tie
     - 0.4 um of NWell below the first PMOS row's tie
     - 1 um of NWell around the PMOS rows, 2 um at the left

3.3 Floating first dummy of each row
------------------------------------

The strap that joins a dummy to its row's tie runs left of the dummy, and
the tie strips began at the row's left edge, so the first dummy of every row
missed its tie. Magic extracted those dummies with gate, drain and source on
a net of their own, and LVS, which drops shorted dummies, still matched. The
tie strips now start 1 um left of the row.

3.4 Schematic against the extracted core
----------------------------------------

Once the core was drawn, the channel benches were run at each corner on the
schematic (``--schematic``) and on the extracted core. The table gives the
least bandwidth and the range of the ratios over the nine copies, the least
phase margin, and the offset sigma of 30 samples at mid-rail and VDD. The
schematic here has the fingers of Section 1.8, and the preset circuit of
Section 1.6, which does not act in these benches.

.. list-table::
   :header-rows: 1

   * - Corner and view
     - Least bandwidth (kHz)
     - Ratios
     - Least phase margin (deg)
     - Offset sigma, mid-rail and VDD (mV)
   * - tt, schematic
     - 219.97
     - 1.062 to 1.066
     - 85.64
     - 3.08, 2.46
   * - tt, extracted
     - 220.40
     - 1.062 to 1.068
     - 85.42
     - 1.65, 2.54
   * - ss_cold, schematic
     - 183.85
     - 1.061 to 1.097
     - 85.88
     - 2.82, 2.46
   * - ss_cold, extracted
     - 184.06
     - 1.063 to 1.098
     - 85.68
     - 1.57, 2.41
   * - ff_hot, schematic
     - 268.01
     - 1.037 to 1.051
     - 85.02
     - 3.37, 2.50
   * - ff_hot, extracted
     - 268.64
     - 1.038 to 1.055
     - 84.74
     - 1.76, 2.75

The wiring adds 1.41 pF to the core in all (signoff's pex figure in the CI
run), and it moves bandwidth and phase margin by less than 0.5%. The offset
sigma at mid-rail fell by nearly half with the default draw, but a second
draw at tt (``--seed 7``) gave 2.48 mV at mid-rail on both views, and 2.78 mV
(extracted) and 2.56 mV (schematic) at VDD. A sigma of 30 samples moves by
that much between draws, so the drawn core is not shown to lower the offset.
Adding or removing a device in the channel changes the draw as well. The CI
run after the devices of Section 1.7 gave 3.10 to 3.42 mV at VDD over the
three corners, and the CI run after xoff_drive was dropped again gave 2.41 to
2.75 mV there (offset bench, extracted core).

4 Crossing runs
===============

``make crossings`` ran the ac, loop, enable, function and startup benches on
the extracted core at the crossings of the specification's ranges. The four
crossings of the locked corners are followed by the corners of
``benches/crossings.toml``, each swept over 3.0 and 3.6 V and -40 and 85 C,
with ss transistors against bcs passives, ff transistors against wcs
passives, and the sf and fs processes with typical passives. The table gives
the worst figure of each bench over each line. Every row held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least bandwidth (kHz)
     - Ratios
     - Least phase margin (deg)
     - Settling (us)
     - Overshoot (mV)
     - Function error (% of 2.4 V)
     - Start-up current (uA)
   * - ss_cold at 85 C (slow hot)
     - 172.9
     - 1.038 to 1.092
     - 85.5
     - 5.38
     - 0
     - 0.060
     - 135.7
   * - ff_hot at -40 C and 3.0 V (fast cold, low supply)
     - 282.1
     - 1.061 to 1.089
     - 85.3
     - 3.46
     - 0
     - 0.067
     - 136.1
   * - ff_hot at 3.0 V (fast hot, low supply)
     - 263.5
     - 1.046 to 1.061
     - 84.9
     - 3.27
     - 0
     - 0.146
     - 177.0
   * - ss_cold at 3.6 V (slow cold, high supply)
     - 188.3
     - 1.067 to 1.072
     - 85.8
     - 5.61
     - 167.9
     - 0.079
     - 108.6
   * - ss with bcs passives, 3.0 and 3.6 V, -40 and 85 C
     - 250.7
     - 1.013 to 1.076
     - 84.9
     - 3.33
     - 184.0
     - 0.096
     - 139.0
   * - ff with wcs passives, 3.0 and 3.6 V, -40 and 85 C
     - 181.2
     - 1.057 to 1.104
     - 85.3
     - 5.90
     - 0
     - 0.073
     - 101.8
   * - sf, 3.0 and 3.6 V, -40 and 85 C
     - 212.0
     - 1.020 to 1.095
     - 85.1
     - 4.54
     - 102.4
     - 0.074
     - 119.0
   * - fs, 3.0 and 3.6 V, -40 and 85 C
     - 210.5
     - 1.040 to 1.104
     - 85.2
     - 4.55
     - 2.2
     - 0.081
     - 116.7

The least bandwidth lies at ss_cold moved to 85 C, 172.9 kHz, where the wcs
rppd and cap_cmim meet the hot mobility. That case is kept as own rows
bw_cm0_slow_hot, bw_mid_slow_hot, bw_vdd_slow_hot and the two ratio rows at
ss_cold and 85 C. Swapping the passives against the transistors moved the
bandwidth with the passives, as expected of a gm set near 1/R, and the ff
transistors with wcs passives gave 181.2 kHz at 85 C and 3.0 V. No such
corner is defined in the locked configuration, so that case stays a record.
The largest overshoot, 184.0 mV at ss with bcs passives, -40 C and 3.6 V,
lies within the 240 mV of row enable_overshoot.

An earlier pass of these crossings, before the change of Section 1.7 to one
preset switch, stopped at ss_cold on 3.6 V, where the ac bench's operating
point failed and every bandwidth read 0.

5 Model
=======

5.1 Gain-bandwidth read at the 0 dB crossing
--------------------------------------------

The first model bench took A0 p1 from the frequency at which the loaded
op-amp's open-loop gain falls through 1, corrected for the output pole of
8.2 MHz. At tt it predicted 193.4 kHz at mid-rail against 226.0 kHz on the
transistors, 14.4% low, and the other two common modes were 13.7% and 14.1%
low (model bench, tt). The product of gain and frequency of the open-loop run
is flat at 4.30 MHz from 1 kHz to 200 kHz, but falls to 3.7 MHz at 3 MHz, where
the core's fold and mirror poles and the output stage bend the response. A
single p2 cannot carry that shape, so the 0 dB crossing gave 3.97 MHz. The
bench now reads the gain where it falls through 21, the noise gain, which is
the loop's own crossover. The errors are 5.0 to 5.8% at tt, 4.1 to 4.7% at
ss_cold and 6.3 to 7.2% at ff_hot (model bench, three single-corner runs).

5.2 Remaining bias of the model
-------------------------------

The model reads 4 to 7% below the transistors at every corner. Closing the
loop bench's Tian loop gain at tt, T/(1 + T), gives 226.0 kHz, the same as the
channel's ac response, so the shunt path through R1 and R2 adds nothing
visible. The loop's phase at its 207 kHz crossover is -94.4 degrees, while the
model's two poles give -91.5. About 5 degrees come from a doublet of the core,
whose short-circuit gm falls from 15.27 uS at 1 kHz to 13.8 uS at 3 MHz with
a phase lag of 5 degrees at 200 kHz (a frequency sweep of the gm deck at tt,
run once). About 2 degrees come from the pole of the network's 4.8 kOhm at the
op-amp inputs with the input pairs' gate capacitance. Both are left out of
T(s), so the model is slightly damped and low. With the core's measured gm
response in T(s) the tt error fell to 3.5%, which did not justify a second
frequency sweep in every CI run.

5.3 Extra-pair fault on the model
---------------------------------

With the extra-pair fault patch applied to a copy, the model bench at tt
gives ratio_cm0 2.11 and ratio_vdd 2.14 against 2.20 and 2.22 on its
transistor channel, and the mid-rail bandwidth falls to 106.4 kHz (108.96 kHz
on the transistors). Own row model_ratio_cm0 catches it.

5.4 Settling band
-----------------

The first settling estimate took ln(100) closed-loop time constants, a band
of 1% of the step. The enable bench's band is 1% of OUT's final value, 23 mV
at 2.3 V, while the loop starts only 0.5 to 0.8 V from it after the preset,
so the estimate was 7.18 us at ss_cold against 5.73 us on the transistors
(enable bench, last CI run). The linear term is now ln(abs(step)/band)
time constants, and the model bench gives 5.88 us at ss_cold. In the
records, the model gives 4.53 us at tt against 4.37 us on the transistors
after every off time from 1 to 30 us.

5.5 Mismatch coefficients of the offset model
---------------------------------------------

The first offset model took the kit's threshold coefficients (7 mV um for HV
NMOS, 4.5 mV um for HV PMOS) as the sigma of a pair's difference, as the
offset budget of the plan does. The kit's model files draw each device on
its own with that sigma, so a pair's difference is sqrt(2) larger, and they
also draw the current factor (0.5 and 0.4 % um) and the rppd sheet
resistance (1.5 % um). A 300-device draw of the kit's threshold gave
1.087 mV against 1.096 mV from the formula (a check run once). The kit's
width term also raises one rsil unit from 0.088% to 0.134%, so the ratio
error delta has a sigma of 0.195%. The op-amp's offset also reaches OUT with
the noise gain of 21, not 20. With these terms the model gives 2.90 mV at
mid-rail and 2.87 mV at VDD (make records, tt), where the top sources and the
bottom mirror carry 92% of the variance at mid-rail and the n pair 34% at
VDD. The offset bench on the extracted core gave 1.65 and 3.24 mV in the same
records run (30 samples, default draw). The mid-rail figure is low against
the model, but the schematic gave 3.08 mV there and a second draw 2.48 mV
(Section 3.4), so the draw rather than the model is taken to explain it.

6 Open figures
==============

The stretch row gm_flat reads 7.47% at tt on the extracted core (gm bench)
against 8%, so it is met with little margin. At ss_cold the same bench gives
11.30% and at ff_hot 6.52%, which no row bounds, because at ss_cold the p
pair alone lies 9.5% over mid-rail.

7 CI
====

On a clean clone of commit f260f4e with an empty HOME, ``.ci/run`` took
872 s of wall time on 8 cores (71 min of CPU time), with 259 tests passed.
By the times that signoff printed for its checks, ``signoff run
signoff/stirail_core.toml`` took about 53 s (DRC 9 s, LVS 1 s, the function
row on the extracted core at three corners 37 s, the layout fault 5 s) and
gave SIGNOFF PASS. ``signoff run signoff/stirail.toml`` took about 784 s
(spec 414 s, the five faults 370 s) and gave SIGNOFF PASS. The model bench
and its fault added about 250 s to the run before the model, which took
621 s. The lock check was not applicable in that clone, which had no shared
lock beside it. A second clean-clone run at commit 3c02c26, after the model bench
and the records were refactored without a change to any figure, took 912 s
with 261 tests passed and gave the same values in every row and SIGNOFF PASS
on both configurations.
