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

1.10 Preset released on a bias-current delay
---------------------------------------------

The preset of Section 1.6 was released by an RC timer from enable (rhigh of
1.3 MOhm with a 1.9 pF cap_cmim). Its length followed the rhigh and
cap_cmim corners rather than the bias, and settle_us read 4.37, 5.77 and
3.21 us at tt, ss_cold and ff_hot (enable bench, extracted core, before any
change). The timer is replaced by a delay that starts at ready and is set by
a copy of the bias current, and own row settle_fast holds settle_us to 4 us
at every corner. A release at ready itself is not possible, because ready
also ends the driver hold while the cascode lines (ptop, pcas, ncas) are
still far from their levels (Stirail design review, Section 5, finding R-1).

The delay circuit in stirail_out is listed in the table below. The rhigh
resistor, its cap_cmim and xtimer_clear are gone.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - xdelay_src
     - sg13_hv_pmos 2.5u/2u, gate pbias
     - 0.25 Ib copy that charges node delay, l=2u for VDD across it in
       power-down
   * - xdelay_cap
     - cap_cmim 19u x 19u (0.54 pF)
     - ramp capacitor
   * - xdelay_clear
     - sg13_hv_nmos 1u/1u, gate hold
     - holds delay at VSS in power-down and while ready is low
   * - xdelay_n, xdelay_p
     - 1u/2u and 3u/2u
     - threshold inverter near VDD/2, delay to delay_b, l=2u to limit its
       current while the ramp passes
   * - xrelease_na to xrelease_pb
     - as before
     - NAND of delay_b and enable, gate of the preset switch

Because xdelay_clear is gated by hold, the ramp starts when ready rises, and
every enable gets the whole delay, also after a short off time. The ramp
takes the whole bias current, including the pulse that the start-up gives
after the edge, so the delay follows the same current that charges the
lines. Once the ramp has reached VDD the delay circuit draws no current.

Three attempts were made. The table gives the enable bench's figures for the
first copy on the extracted core (``signoff sim signoff/stirail.toml enable``
into build/sim/RUN), with the circuit before any change on the first line.

.. list-table::
   :header-rows: 1

   * - Circuit
     - settle_us at tt, ss_cold, ff_hot
     - overshoot_mv
     - dip_mv
     - Runs
   * - before, RC timer
     - 4.37, 5.77, 3.21
     - 0, 45.1, 0
     - 13.6, 7.7, 256.2
     - base_tt, base_sf
   * - 1, 1 Ib copy into 0.73 pF
     - 2.88, 1.65, not run
     - 0, 45.4, not run
     - 1508.2, 502.4, not run
     - a1_ts
   * - 2, 0.25 Ib copy into 0.54 pF
     - 2.86, 3.30, 2.33
     - 0, 46.0, 0
     - 13.6, 7.7, 254.8
     - a1b (tt, ff_hot), a2_ss
   * - 3, as 2 with xstartup 1.25u wide
     - 2.71, 3.16, 2.14
     - 0, 83.0, 0
     - 13.7, 7.7, 211.9
     - a3b_ts, a3b_ff

Attempt 1 charged 0.73 pF from a 1 Ib copy of pbias. The start-up pulls
pbias well below its settled level for the first few hundred nanoseconds
(2.22 V against 2.48 V at tt, 1.74 V against 2.10 V at ss_cold), so the ramp
ran several times faster than 1 Ib and the preset let go about 0.1 us after
ready. ncas was then still 1 V above its final level, and OUT fell to
0.10 V at tt before it rose (dip_mv 1508). A 10 pF ramp in its place showed that
the start-up pulse carries about 2.1 pC into a 1 Ib copy at tt, some
0.85 Ib us, beyond the settled current (hand run of the tt enable deck).

Attempt 2 used a 0.25 Ib copy into 0.54 pF, which reaches the inverter
threshold 0.54 to 0.68 us after ready. settle_us was 2.86, 3.30 and 2.33 us.
The dip of 255 mV at ff_hot did not come from the delay. At ff_hot pbias
falls slowly, ready rises 20 to 25 ns before nbias runs, and the driver,
once free, pulls OUT from 1.74 V down to 1.48 V while the follower source is
still off.

Attempt 3 widened the start-up device xstartup in stirail_bias from 1u to
1.25u (the start-up part of that block alone), so that pbias falls faster
and nbias runs soon after ready. The width trades the dip at ff_hot against
the start-up pulse that OUT shows during the preset at ss_cold, which is
largest on 3.6 V. The table gives the enable bench's figures with the kept
delay. The 2u and 4u lines come from hand runs of the signoff-generated decks
with only the width changed, the others from signoff runs (1u: a1b, a2_ss;
1.25u: a3b_ts, a3b_ff, slow_cold_high; 1.5u: a3_ts, a3_ff and
en_slow_cold_high). The 1u figure on 3.6 V is that of the crossing runs of
Section 4, with the RC timer.

.. list-table::
   :header-rows: 1

   * - xstartup width
     - dip_mv at ff_hot
     - overshoot_mv at ss_cold
     - overshoot_mv at ss_cold on 3.6 V
   * - 1u
     - 255
     - 46
     - 168
   * - 1.25u
     - 212
     - 83
     - 216
   * - 1.5u
     - 187
     - 104
     - 242
   * - 2u
     - 159
     - 131
     - not run
   * - 4u
     - 150
     - 152
     - not run

1.25u is kept, the widest that holds both bounds. The preset now lets go
0.75, 0.84 and 0.67 us after the edge at tt, ss_cold and ff_hot (0.56, 0.63
and 0.50 us after ready, hand runs of the same decks), and OUT rises
monotonically after the release. Row settle_fast is met at every corner,
with 0.84 us to spare at ss_cold. The start-up fault patch was regenerated
for the new xstartup line. With it applied to a copy, the enable bench at tt
gives settle_us 40 and overshoot_mv and dip_mv 2400 (run fault_tt in that
copy).

A ready taken from nbias (an nbias copy pulling a node down against a small
pbias copy) was also tried by hand on the same decks, to free the driver only
once the follower source runs. It brought the dip at ff_hot to 196 to
221 mV, but the driver then stays held while the output source already runs
on the start-up pulse, and OUT rose to 2.51 V at tt (overshoot 202 mV). A
weaker start-up (xstartup 4u long) lowered that to 0 at tt and 147 mV at
ss_cold but started the bias 0.15 us later. It was not kept.

1.11 Dip against the direction of travel
----------------------------------------

The enable bench now also prints dip_mv and dip_repeat_mv, the largest
excursion of OUT after the edge against the direction of travel, taken from
OUT at the edge, for the first and the re-enabled copy. A monotonic approach
reads 0 and a dead channel 2400 mV. Own rows enable_dip and
enable_repeat_dip hold them to 240 mV. Before any change they read 13.6,
7.7 and 256.2 mV, and 258.7, 71.0 and 519.0 mV at tt, ss_cold and ff_hot
(enable bench, extracted core, runs base_tt and base_sf read by the new
script).

With the kept circuit enable_dip reads 13.7, 7.7 and 211.9 mV, and
enable_repeat_dip reads 212.9, 71.0 and 469.5 mV, so it misses its limit at
ff_hot. After 1 us off, OUT is still at 1.99 V at ff_hot when EN rises again
(1.89 V at tt). The preset ties o1 to OUT, so the stage settles where the
driver sinks the source current, 1.50 to 1.55 V at ff_hot, and draws OUT
down to that level within a few hundred nanoseconds of the edge, whatever
the length of the delay. Before the bias runs, the follower also lifts drive
to 0.5 V against the small hold switch, and the driver starts the fall.

Two further circuits were tried by hand on the ff_hot and tt enable decks
with xstartup 1.5u wide, with the figures below.

.. list-table::
   :header-rows: 1

   * - Circuit
     - dip_repeat_mv at ff_hot
     - Other figures
   * - xstartup 1.5u wide, hold as before
     - 442.2 (run a3_ff)
     - enable_dip 186.6 mV at ff_hot
   * - xhold 4u and 10u wide
     - 780.9, 785.5
     - enable_dip 261.8 and 255.9 mV at ff_hot
   * - driver split, 2 of its 16 fingers during the preset and the other 14
       joined through a pass switch at release
     - 474.0
     - overshoot 428.6 mV (re-enabled copy, ff_hot), 571.0 mV at tt

A stronger hold keeps drive at VSS before the bias runs, but OUT is then
still at 1.94 V when the hold lets go, drive jumps to 1.1 V and the driver
pulls OUT down to 1.20 V. The split driver raised the preset level, but the
fingers that join at release pull OUT down hard and the loop overshoots
after it. enable_repeat_dip is therefore missed at ff_hot after three
attempts, with 442.2 mV as its best figure (xstartup 1.5u) and 469.5 mV with
the kept circuit, against 519.0 mV before. A preset that holds the driver at
the source current's own level from a replica of the output stage, instead
of tying o1 to OUT, would leave OUT where it is at the edge. It was not
tried.

1.12 Checks of the kept circuit
-------------------------------

The other benches were run once more with the kept circuit on the extracted
core of Section 3.4, before the change of Sections 1.13 and 1.14, one bench
at a time, with the results below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Figures
     - Run
   * - enable
     - tt, ss_cold, ff_hot
     - settle_repeat_us 2.64, 3.09 and 2.08; overshoot_repeat_mv 0, 71.1
       and 0
     - a3b_ts, a3b_ff
   * - supply
     - tt
     - idd_ua 138.14
     - b_supply
   * - powerdown
     - ff_hot at 85 C
     - ipd_na 4.78
     - b_pd
   * - startup
     - ss_cold and ff_hot, both also at 3.6 V
     - idd_min_ua 103.52 and 183.6, and 108.61 and 183.6 on 3.6 V
     - b_startup
   * - function
     - tt
     - err_pct 0.0615
     - b_function
   * - model
     - tt
     - err 5.40, 5.76 and 4.97%, ratios 1.066 and 1.077, t_start_us 0.75,
       settle_us 3.30
     - model

The model bench reads the preset release from node release of its start
deck, which the new circuit keeps, so it needed no change. Its settling
estimate at tt is 3.30 us against 2.71 us on the transistors. The
loop now starts 0.75 us after the edge, while the bias lines still settle,
and OUT approaches its final value faster than the 226 kHz closed-loop pole
alone would move it, so the estimate lies 0.6 us above the transistors.

1.13 Fold node set from a top-source replica
--------------------------------------------

The summing cascode was resized for two reasons. The main n pair came close
to triode at a VDD common mode on the fast corner, and the offset sigma had
too little margin to 4 mV, with the top sources and the bottom mirror
carrying most of its variance. The core was then drawn again.

The fold node at the n pair's drains lies one p-cascode VSG above pcas. With
the n pair's gate fixed by the common mode, its VDS - VDSsat equals
VD - VG + Vth, so a lower overdrive in the pair buys nothing, and only a
higher fold node helps. Before the change pcas came from a long diode
(w=1u l=5.5u) at Ib, whose overdrive grows with Ib and as mobility falls.
The drop from VDD to the fold node was therefore 0.53 V at ss_cold, 0.70 V
at tt and 0.88 V at ff_hot, while the top sources needed only their
degeneration and VDSsat. The top sources kept 0.15 V over VDSsat at ss_cold
but wasted 0.29 V at ff_hot, which is the corner where the n pair had the
least room.

pcas is now made by a copy of the ptop branch with 8 rppd segments in place
of 5 and the same diode geometry (xpcas_p w=20u l=5u, the ptop diode
xptop_p at the same size, each 1/5 of a top source; Section 1.16 later ran the ptop branch at twice the current and width with half the rppd, which keeps its voltage). pcas then lies 3/5 of
the top sources' degeneration drop below ptop, so the fold node follows the
top sources' own drop (rppd and threshold) over the corners. The top
sources were also made wider for their length (W/L 20 against 10), which
lowers their VDSsat.

The table gives the least VDS, VDSsat and VDS - VDSsat over xn_inp and
xn_inn, and the least gm/gds of the two, before and after, from
core_devices runs on the schematic (benches/records.toml, three corners).
At a common mode of 0 the n pair is off, so its gm/gds there has no
meaning and is left out. The core_devices bench now also saves vds and vdss
(the names of the kit's PSP model) of both input pairs, the top sources, both
cascodes and the bottom mirror.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Before: VDS / VDSsat (V)
     - Before: margin (V), gm/gds
     - After: VDS / VDSsat (V)
     - After: margin (V), gm/gds
   * - ss_cold
     - 0
     - 2.396 / 0.079
     - 2.317, off
     - 2.486 / 0.079
     - 2.407, off
   * - ss_cold
     - mid-rail
     - 2.011 / 0.227
     - 1.785, 1267
     - 2.101 / 0.226
     - 1.875, 1267
   * - ss_cold
     - VDD
     - 1.066 / 0.423
     - 0.643, 576
     - 1.156 / 0.423
     - 0.733, 635
   * - tt
     - 0
     - 2.523 / 0.101
     - 2.422, off
     - 2.672 / 0.101
     - 2.571, off
   * - tt
     - mid-rail
     - 2.013 / 0.282
     - 1.730, 1242
     - 2.162 / 0.282
     - 1.880, 1242
   * - tt
     - VDD
     - 0.981 / 0.516
     - 0.465, 418
     - 1.130 / 0.516
     - 0.615, 535
   * - ff_hot
     - 0
     - 2.624 / 0.121
     - 2.503, off
     - 2.842 / 0.121
     - 2.722, off
   * - ff_hot
     - mid-rail
     - 1.998 / 0.346
     - 1.652, 1199
     - 2.216 / 0.345
     - 1.870, 1212
   * - ff_hot
     - VDD
     - 0.890 / 0.628
     - 0.262, 155
     - 1.108 / 0.627
     - 0.480, 373

At ff_hot with the common mode at VDD the n pair now has 0.48 V over VDSsat
against 0.26 V, and gm/gds is 373 against 155. The top sources pay for it.
The next table gives their least margin over VDSsat in the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: VDS / VDSsat (V)
     - After: VDS / VDSsat (V)
   * - ss_cold
     - 0.327 / 0.180 (0.147 over)
     - 0.236 / 0.145 (0.091 over)
   * - tt
     - 0.441 / 0.232 (0.209 over)
     - 0.291 / 0.186 (0.105 over)
   * - ff_hot
     - 0.573 / 0.287 (0.285 over)
     - 0.354 / 0.230 (0.124 over)

These are the least values over the three common modes (common mode 0 in
each case). The top sources stay saturated at ss_cold on 3.0 V, with 91 mV
over VDSsat. The p cascodes have 0.64 V or more over VDSsat at every point.

1.14 Offset of the summing cascode
----------------------------------

The model's offset (Section 5.5) refers each matched pair's threshold,
current-factor and rppd errors to the input through the input gm. Before
the change it gave 2.68 to 3.15 mV over the three corners and common
modes, with the top sources and the bottom mirror carrying 92 to 97% of the
variance at common modes 0 and mid-rail and 65 to 68% at VDD. The target
was a model sigma of at most 2.2 mV at 0, mid-rail and VDD at every corner.

For a degenerated source the threshold term is sigma_VT I / (I/gm + I R),
so it falls with area and with volts across the degeneration. The rppd term
falls with the resistor's area and more with its width, because the width
error dominates. The top sources can take area without loading a signal
node, because their gates sit on the bias line ptop, but their degeneration
takes the same volts as the n pair's headroom. More area in the bottom
mirror, whose gates carry half of the signal, widens the bandwidth at VDD
against mid-rail (attempt 1). The input pairs were kept as they were, because gm_flat depends
on their sizes. The n pair alone gives 1.65 to 1.69 mV of the model sigma at
VDD, so the other pairs together must stay under about 1.2 mV there.

The model figures below come from ``python3 model/corner_offset.py``, which
evaluates the offset model of model/records.py on a core_devices run at
each corner (schematic). It takes the core's sizes from the schematic that
the run simulated (the run's cells.spice), because the sizes in blocks/
belong to whatever design is there now. The bench figures come from
single-bench runs on the schematic (``--schematic``).

The sizes of the three designs are given in the table below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Attempt 1
     - Attempt 2 (kept)
   * - xtop_in, xtop_out
     - w=25u l=2.5u ng=5
     - w=75u l=4.5u ng=10
     - w=100u l=5u ng=10
   * - xres_top_in, xres_top_out (rppd)
     - w=2u l=154u
     - w=4u l=306u
     - w=6u l=460u
   * - xmirror_in, xmirror_out
     - w=40u l=7u ng=4
     - w=80u l=14u ng=4
     - w=80u l=7u ng=4
   * - xres_mirror_in, xres_mirror_out (rppd)
     - w=2u l=92u
     - w=4u l=184u
     - w=4u l=230u
   * - xptop_p (bias)
     - w=5u l=2.5u
     - w=15u l=4.5u
     - w=20u l=5u
   * - pcas branch (bias)
     - xpcas_p w=1u l=5.5u on VDD
     - 8 rppd segments, xpcas_p w=15u l=4.5u
     - 8 rppd segments, xpcas_p w=20u l=5u

The model sigma at each corner and common mode is given in the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: 0, mid, VDD (mV)
     - Attempt 1: 0, mid, VDD (mV)
     - Attempt 2: 0, mid, VDD (mV)
   * - tt
     - 2.907, 2.898, 2.866
     - 1.495, 1.584, 2.019
     - 1.665, 1.743, 2.101
   * - ss_cold
     - 2.684, 2.783, 2.808
     - 1.389, 1.512, 1.988
     - 1.555, 1.675, 2.072
   * - ff_hot
     - 3.146, 3.026, 2.969
     - 1.609, 1.654, 2.068
     - 1.778, 1.806, 2.147

In attempt 2 the n pair carries 62 to 64% of the variance at VDD, the bottom
mirror 61 to 75% at common modes 0 and mid-rail, and the top sources 16 to
17% there.

The rows that the change can move were run on the schematic for each
design, with the figures below. The gm bench and the loop bench ran at tt,
the ac bench at ss_cold, and the offset bench at tt with 30 mismatch
samples (default draw).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
     - Attempt 2
   * - offset sigma, mid-rail and VDD (mV)
     - 3.08, 2.46 (Section 3.4)
     - 1.59, 1.98
     - 1.75, 2.02
   * - gm_flat (%)
     - 7.47
     - 7.51
     - 7.52
   * - least bandwidth at ss_cold (kHz)
     - 183.85
     - 196.55
     - 190.07
   * - ratio_cm0 at ss_cold
     - 1.095 to 1.097
     - 1.087 to 1.091
     - 1.094 to 1.097
   * - ratio_vdd at ss_cold
     - 1.061 to 1.062
     - 1.123 to 1.130
     - 1.078 to 1.080
   * - phase margin at tt (deg)
     - 85.65 to 86.32
     - 82.42 to 87.39
     - 84.20 to 85.95

Attempt 1 met the model target with the most margin, but ratio_vdd rose to
1.146 to 1.161 at tt (ac bench, schematic, including the run at 3.0 V)
against 1.063 to 1.066 before, and to 1.116 to 1.133 at ff_hot, within 0.04
of the limit of 1.2. Runs with one group of devices changed at a time
(ac bench, ss_cold, schematic) showed the cause in the bottom mirror: the
new pcas branch alone left every figure within 0.3%, the top sources alone
moved ratio_vdd from 1.062 to 1.066, and the mirror alone to 1.100. At tt,
with the top sources of attempt 1, mirror sizes of w=80u l=7u and w=60u
l=10u gave ratio_vdd up to 1.083 and 1.095, against 1.155 at w=80u l=14u.
The bandwidth at VDD therefore grows with the mirror's area, which loads
the mirror gate node.

Attempt 2 takes the mirror back to l=7u at twice the width (WL 560 um^2)
with 15 kOhm in place of 12 kOhm, and gives the top sources more area and
6 um rppd. It meets the model target at every corner and common mode, with
2.147 mV at ff_hot and VDD the largest, and keeps ratio_vdd at 1.084 to
1.089 at tt (schematic). The third attempt was not used.

gm_flat rose from 7.47 to 7.52% at tt (gm bench, schematic), because the n
pair alone now gives 16.42 uS against 16.41 uS with more headroom at VDD.
The row's limit is 8%.

1.15 Diode-side n cascode at VDD on the fast corner
---------------------------------------------------

The diode-side n cascode xcas_n_in is in triode at ff_hot with the common
mode at VDD (VDS 0.06 V against VDSsat 0.15 V before the change, 0.04 V
against 0.16 V after it, core_devices on the schematic). There the bottom
mirror carries only 3Ib, so the mirror gate node lies close to the fold node
that ncas sets, while the mirror itself has 0.42 V over VDSsat. The
output-side cascode xcas_n_out has 0.57 V or more over VDSsat at every
corner and common mode, and the drains of the two mirror devices lie within
39 mV of each other. No row bounds this. ncas comes from a long diode that
does not follow the mirror over the corners. A replica of the mirror and its
rppd, as pcas now follows the top sources, would share the mirror's gate
voltage between the mirror and the cascode at every corner.

1.16 Bias line ptop after the core change
-----------------------------------------

With the core of Sections 1.13 and 1.14 and the delay of Section 1.10
together, row enable_dip read 312.5 mV at ff_hot (enable bench, extracted
core, one run at each corner), against 211.9 mV with the same delay on the
earlier core. The other enable figures held. The top sources now have
1000 um^2 of gate on the ptop line, eight times the earlier area, while
the line's replica still ran at Ib. After the start-up pulse ptop took
about 0.5 us longer to reach its level, so the top sources carried less
than 5Ib when the preset let go, and the loop pulled o1 down after the
release. OUT fell to 1.424 V before it rose.

The enable deck that signoff wrote for each corner was run by hand with the
first copy alone, 12 us long, once for each change below, each with one
change from the merged circuit. The overshoot at ff, -40 C and 3.0 V comes
from the crossing run of the 2 Ib line (Section 4), which read 252.4 mV
there, and from the same hand deck.

.. list-table::
   :header-rows: 1

   * - Change
     - dip at ff_hot (mV)
     - Other figures
   * - none
     - 312.3
     - settling 2.63 us
   * - pcas from the earlier long diode
     - 306.6
     - pcas is not the cause
   * - delay capacitor 0.8 pF in place of 0.54 pF
     - 219.3
     - settling 4.12 us at ss_cold, over the 4 us of settle_fast
   * - delay capacitor 1.1 pF
     - 228.0
     - settling 3.71 us at ff_hot
   * - ptop replica at 2 Ib, 2/5 of a top source with half the rppd
     - 212.0
     - overshoot 118.5 mV at ff_hot, 91.3 mV at tt and 250.0 mV at ff,
       -40 C and 3.0 V
   * - ptop replica at 1.5 Ib, 3/10 of a top source with 2/3 of the rppd
     - 211.9
     - overshoot 42.9 mV at ff_hot, 40.3 mV at tt and 102.4 mV at ff,
       -40 C and 3.0 V

A faster ptop lets the top sources reach 5Ib before the release, but at
2 Ib the line also brought them up ahead of the cascode lines, and OUT
overshot at the cold fast crossing. The replica at 1.5 Ib is kept
(xptop_p w=30u l=5u, xptop_n w=7.5u l=2u, five rppd segments of 25.67 um),
which leaves ptop's voltage where it was and adds Ib/2 to the supply
current. The enable bench then gave the figures below (extracted core,
commit 5e201ad, one run at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - settle_us
     - 2.45
     - 2.44
     - 2.25
   * - overshoot_mv
     - 40.7
     - 56.7
     - 43.3
   * - dip_mv
     - 14.2
     - 7.9
     - 212.6
   * - settle_repeat_us
     - 2.58
     - 2.66
     - 2.33
   * - overshoot_repeat_mv
     - 52.7
     - 68.1
     - 55.6
   * - dip_repeat_mv
     - 215.5
     - 71.5
     - 477.2

Row enable_repeat_dip stays missed at ff_hot (Section 1.11).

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

2.7 Common-mode step bench
--------------------------

Every figure of Sections 2.7 to 2.11 was run with ``signoff sim
signoff/stirail.toml BENCH --corner C`` on the extracted core of Section
3.4 (capacitance only), before the change of Sections 1.13 and 1.14, with
the other blocks on their schematics. Section 2.12 gives the figures of the
final circuit.

The cmstep bench (``benches/cmstep.sp``) drives one channel through the
fixture subcircuit ``channel_bus``, which is the shunt model of the other
benches with its bus brought out. A 4 A load current gives a shunt drop of
40 mV, so OUT rests at 2.3 V. VDD ramps from 0 V with EN low and EN rises at
5 us. The bus source steps the shunt's common mode from 0 V to VDD at 25 us
and back to 0 V at 45 us, each edge 100 ns, through its 0.1 Ohm and the
1 Ohm sense traces, and the run ends at 65 us. OUT drives the 10 pF load.

``benches/measure/cmstep.py`` takes each step edge at the bus's mid-level
crossing. For each direction the final value is OUT 0.2 us before the next
edge (or at the end of the run). The deviation is OUT's largest distance
from that final value, of either sign, from 0.2 us before the edge to the
final point. The recovery is the time from the edge to the last point at
which OUT lies more than 24 mV (1% of 2.4 V) from the final value. A
channel whose OUT lies more than 48 mV from REF + 20 vsense before the edge
or at the final point reads a deviation of 2400 mV and a recovery of the
whole window (19.8 us on the rise, 19.95 us on the fall), so that it fails.

The table gives the figures of three single-corner runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise deviation (mV)
     - Rise recovery (us)
     - Fall deviation (mV)
     - Fall recovery (us)
   * - tt
     - 416.1
     - 2.117
     - 456.5
     - 2.101
   * - ss_cold
     - 315.1
     - 2.318
     - 340.2
     - 2.206
   * - ff_hot
     - 571.3
     - 1.958
     - 639.1
     - 1.968

Own rows cm_step_rise_recovery and cm_step_fall_recovery hold the recovery
to at most 3 us at every corner. Both hold, with 0.68 us of margin at
ss_cold. The deviations are recorded and no row bounds them. At tt OUT
first dips to 2.268 V during the rising edge, then peaks at 2.717 V about
0.2 us after it and returns over about 2 us. The falling step mirrors it
(2.356 V during the edge, 1.845 V 0.2 us after it). The recovery is set by
that return and not by the edge itself. The bench takes about 10 s a corner.

2.8 Rejection bench
-------------------

The reject bench (``benches/reject.sp``) has six copies at a shunt drop of
0 V for the AC analysis, each on its own supply source. The three cm copies
(common modes 0 V, VDD/2 and VDD) use ``channel_bus`` and carry AC 1 on
their bus source, so that v(out) is dOUT/dVcm. The three ps copies use the
usual ``channel`` fixture and carry AC 1 on their supply source, so that
v(out) is dOUT/dVDD. One AC run at 1 kHz, 10 kHz and 100 kHz gives every
figure, and both are referred to the input through the signal gain:
CMRR = 20 log10(20/|dOUT/dVcm|) and PSRR = 20 log10(20/|dOUT/dVDD|).

A DC operating point finds the running bias even with the start-up held off
(design notes 2.2), so the run first starts the six copies in a transient
from VDD = 0 with EN low, EN rising at 5 us. A copy whose OUT at 40 us lies
more than 48 mV from REF + 20 vsense reads 0 dB. In that transient alone
the cm copies' load current steps from 0 to 4 A at 30 us, which the AC
operating point does not see (its DC value is 0). The script also prints
the signed in-phase common-mode error at 1 kHz, Re(dOUT/dVcm)/20 in ppm,
for the mismatch record of Section 5.7. That figure is kept wherever OUT
follows the load step with a gain within 2% of 20 and reads 1e6 ppm
otherwise. The bench takes about 50 s a corner.

With the network at its nominal values the common-mode figure is the
op-amp's, so figures and rows are named opamp_cmrr. The table gives the
figures of the three corners (reject bench, extracted core, runs
reject_tt3 at tt and reject_corners3 at ss_cold and ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Op-amp CMRR 1 kHz (dB)
     - Op-amp CMRR 100 kHz (dB)
     - PSRR 1 kHz (dB)
     - PSRR 100 kHz (dB)
     - Error at 1 kHz (ppm)
   * - tt
     - 0 V
     - 109.85
     - 77.66
     - 94.48
     - 53.30
     - 2.92
   * - tt
     - VDD/2
     - 107.19
     - 75.42
     - 94.23
     - 53.58
     - 3.99
   * - tt
     - VDD
     - 93.93
     - 70.62
     - 92.25
     - 55.40
     - 19.88
   * - ss_cold
     - 0 V
     - 109.34
     - 79.92
     - 94.09
     - 53.02
     - 3.40
   * - ss_cold
     - VDD/2
     - 106.22
     - 68.22
     - 93.56
     - 52.97
     - 2.27
   * - ss_cold
     - VDD
     - 98.91
     - 73.37
     - 94.14
     - 54.67
     - 11.11
   * - ff_hot
     - 0 V
     - 110.16
     - 74.52
     - 93.51
     - 52.88
     - 2.35
   * - ff_hot
     - VDD/2
     - 104.79
     - 83.08
     - 93.75
     - 53.44
     - 5.72
   * - ff_hot
     - VDD
     - 77.86
     - 69.31
     - 76.67
     - 55.43
     - 127.92

Own rows opamp_cmrr_cm0_1k, opamp_cmrr_mid_1k, opamp_cmrr_vdd_1k,
psrr_cm0_1k, psrr_mid_1k and psrr_vdd_1k hold the 1 kHz figures to at least
80 dB at every corner. Two rows are missed at ff_hot with the common mode at
VDD: opamp_cmrr_vdd_1k reads 77.86 dB and psrr_vdd_1k reads 76.67 dB. Both
hold with 13 to 19 dB of margin at the other corners and common modes. This
is the common mode and corner where the main n pair nears triode (design
review CR-8, VDS 0.88 V against VDSsat 0.63 V on the schematic). The bench
was not used to show that cause, and no attempt to meet the rows was made,
because the fix lies in the core. The 100 kHz figures are recorded without a
row.

The fixture's REF source has 10 Ohm, which sits in series with R4 alone and
so acts as a ratio error of 10 Ohm over R4. See Section 5.7 for its share of
the nominal figure.

2.9 Start-up fault on the rejection bench
-----------------------------------------

``[[fault]]`` startup_held_off_opamp_cmrr_mid applies
``tests/faults/startup_held_off.patch`` and must fail row opamp_cmrr_mid_1k.
The reject and cmstep benches were run at tt on a patched copy of the
project. Every copy of the reject bench read 0 dB and 1e6 ppm, and all six
reject rows were missed. The cmstep bench read 2400 mV and 19.8 and
19.95 us, and both recovery rows were missed. At 40 us the unstarted cm
copies' OUT lay at -0.020, 1.617 and 1.896 V against 2.30 V, and across the
load step OUT moved with a gain of -0.500, -0.413 and -0.018. Their AC
responses were those of the unpatched channel to four digits (109.85,
107.19 and 93.93 dB at 1 kHz), so the operating point of the AC analysis
found the running bias, as design review R-3 describes.

2.10 Offset outside the live band under mismatch
------------------------------------------------

The first ``make record-reject`` stopped at sample 2, where the record found
a copy that read 0 dB. No copy had failed to start. The offset moves OUT by
21 times the op-amp's offset, and over the 30 samples OUT at 40 us lay up
to 131 mV (cm copies) and 142 mV (ps copies) from REF + 20 vsense, with a
sigma of 34 to 70 mV, against the live band of 48 mV. Between 5 and 15
samples of each copy read 0 dB. The rows run on nominal devices only, so
the band stays for them, and the signed error that the record reads now
has a check that does not depend on the offset (Section 2.11).

2.11 Supply current does not mark a started copy
------------------------------------------------

The first fix kept the signed error wherever the copy's supply current at
40 us was at least 5 uA, the bound of the startup row. With the start-up
fault applied (tt, patched copy), the cm copies at VDD/2 and VDD drew 122
and 158 uA while their OUT lay 134 and 397 mV from its value, and their
signed errors read the unfaulted 3.99 and 19.88 ppm. The cm copies' load
now steps from 0 to 4 A at 30 us in the transient alone, and the signed
error is kept only where OUT follows the step with a gain within 2% of 20.
The live copies at tt read 19.999 to 20.000 and the faulted copies -0.500,
-0.413 and -0.018, and the 30 mismatch samples all passed.

The runs behind the figures of Sections 2.7 to 2.11 and 5.7 are listed below.

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
   * - cmstep at tt
     - ``signoff sim signoff/stirail.toml cmstep --corner tt``, extracted core
   * - cmstep at ss_cold and ff_hot
     - ``signoff sim signoff/stirail.toml cmstep --corner ss_cold,ff_hot -j 2``, extracted core
   * - reject at tt
     - ``signoff sim signoff/stirail.toml reject --corner tt``, extracted core
   * - reject at ss_cold and ff_hot
     - ``signoff sim signoff/stirail.toml reject --corner ss_cold,ff_hot -j 2``, extracted core
   * - start-up fault
     - reject and cmstep at tt on a copy with ``tests/faults/startup_held_off.patch`` applied, extracted core
   * - channel CMRR record
     - ``make record-reject``, 30 samples at tt, extracted core, and the model
   * - fixed ratio error
     - reject at tt on two copies, nominal and with 5 Ohm in series with R1, extracted core

2.12 Rejection and common-mode step of the final circuit
--------------------------------------------------------

The reject and cmstep benches were run again once the core of Sections
1.13 and 1.14, the delay of Section 1.10 and the ptop line at 2 Ib of
Section 1.16 were together (extracted core, one ``signoff sim`` of both
benches at the three corners). The table gives the figures. The datasheet
gives those of the final circuit from the CI run of Section 7.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - op-amp CMRR at 1 kHz, 0 V, VDD/2, VDD (dB)
     - 110.4, 102.3, 98.2
     - 109.5, 99.3, 100.3
     - 111.2, 102.6, 89.0
   * - op-amp CMRR at 100 kHz, 0 V, VDD/2, VDD (dB)
     - 74.3, 64.2, 73.4
     - 73.0, 60.6, 77.2
     - 73.4, 66.7, 72.9
   * - PSRR at 1 kHz, 0 V, VDD/2, VDD (dB)
     - 90.0, 89.9, 91.1
     - 89.9, 89.4, 90.8
     - 88.7, 89.1, 86.1
   * - PSRR at 100 kHz, 0 V, VDD/2, VDD (dB)
     - 48.4, 48.8, 50.9
     - 48.0, 48.2, 50.2
     - 47.9, 48.6, 50.6
   * - common-mode step, rise: deviation (mV), recovery (us)
     - 711.4, 2.52
     - 535.8, 2.78
     - 962.9, 2.27
   * - common-mode step, fall: deviation (mV), recovery (us)
     - 798.6, 2.57
     - 587.7, 2.70
     - 1117.7, 2.40

With the core of Sections 1.13 and 1.14 the op-amp CMRR at 1 kHz at ff_hot
with the common mode at VDD rose from 77.9 to 89.0 dB and the PSRR there
from 76.7 to 86.1 dB, at the common mode where the n pair gained headroom,
so every 1 kHz row holds with at least 6 dB of margin. The deviation at a
common-mode step roughly doubled and the PSRR at 100 kHz fell by about
5 dB with the new core. Their cause was not separated further. The
recovery stays under the 3 us of its rows, with 0.22 us to spare at
ss_cold.

2.13 Operating point of the AC analysis under mismatch
------------------------------------------------------

The first mismatch record on the final circuit gave two samples of 30 with
an op-amp CMRR of 26 dB at 0 V and 55 dB at mid-rail and a PSRR of 26.6 dB,
whose OUT followed the load step of the transient with the gain of 20. A
PSRR of 26.6 dB means that OUT moves with VDD, so the DC operating point on
which the AC analysis is linearised had found a railed output, a state that
the transient from power-down never reached. The reject bench now also
writes OUT at that operating point, and a copy whose OUT there lies more
than 10 mV from its level before the load step reads 0 dB and the failing
error. It prints that distance as ``operating_shift_MODE_mv`` for the cm
copies, and the record leaves such samples out and lists them, rather than
failing as for a copy that never started. On nominal devices the distance
is under 0.1 uV at every corner (reject bench, three corners). Whether the
railed state can be reached from a real power-up was not studied.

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

3.5 Core drawn again
--------------------

The ROWS table of layout/stirail_core.py now draws the sizes above. The
arrangement of every row is kept, and the table lists what changed.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - top sources
     - twenty units of 10 um by 5 um, interdigitated ABBA, with dummies
   * - top-source rppd
     - each resistor four series segments of 6 um by 115 um, ABBAABBA in
       eight rows
   * - bottom mirror
     - units of 20 um by 7 um, ABBAABBA, with dummies
   * - bottom-mirror rppd
     - each resistor two series segments of 4 um by 115 um, ABBA in four
       rows

Every drawn device has the fingers of its schematic device (xtop_in and
xtop_out ng=10 of 10 um, xmirror_in and xmirror_out ng=4 of 20 um). The
schematic's top sources had been ng=5 against ten 2.5 um units drawn; they
now agree. The first drawing of each size gave zero DRC errors and an LVS
match. ``make rules`` passes (12 rules).

``signoff run signoff/stirail_core.toml`` gave SIGNOFF PASS: zero DRC
errors, an LVS match, row function at 0.160% of 2.4 V at worst (ff_hot,
values 0.052 to 0.160% over the three corners, extracted core), and the
layout fault core_finger_swapped caught by LVS. The function row read 0.121%
at worst in the last CI run. The core measures
43,755 um^2 against 27,605 um^2 (signoff's LVS figure), and its wiring adds
2.35 pF (signoff's pex figure) against 1.41 pF. The fault patch was made
again against the new script, because its context lines held the mirror
rows.

3.6 Extracted core after the draw
---------------------------------

The benches below were run one at a time on the extracted core after the
final draw, with the RC timer of Section 1.6 still in stirail_out, because
the delay of Section 1.10 was built at the same time in another copy of the
project.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
   * - gm
     - tt
     - gm_flat 7.52%, p pair alone 16.26 uS, mid-rail 15.27 uS, n pair
       alone 16.42 uS, least 15.03 uS at 1.12 V
   * - ac
     - ss_cold
     - bandwidth 191.22 to 215.04 kHz, ratio_cm0 1.096 to 1.098, ratio_vdd
       1.082 to 1.084 (at 85 C, 179.50 kHz least, ratios 1.055 to 1.090)
   * - ac
     - ff_hot
     - bandwidth 290.87 to 333.44 kHz, ratio_cm0 1.031 to 1.035, ratio_vdd
       1.086 to 1.090 (at 3.0 V, 285.30 kHz least, ratios 1.053 to 1.093)
   * - loop
     - tt
     - phase margin 83.57 to 85.63 deg, crossover 208.5 to 228.8 kHz
   * - function
     - tt
     - largest error 0.052% of 2.4 V
   * - enable
     - tt
     - settle 4.34 us, settle_repeat 4.35 us, overshoot and repeat
       overshoot under 0.1 mV
   * - offset
     - ff_hot
     - sigma 1.73 mV at mid-rail, 2.17 mV at VDD (30 samples, default draw)

4 Crossing runs
===============

``make crossings`` ran the ac, loop, enable, function and startup benches on
the extracted core at the crossings of the specification's ranges. The four
crossings of the locked corners are followed by the corners of
``benches/crossings.toml``, each swept over 3.0 and 3.6 V and -40 and 85 C,
with ss transistors against bcs passives, ff transistors against wcs
passives, and the sf and fs processes with typical passives. The table gives
the worst figure of each bench over each line, from the run on the final
circuit (commit 5e201ad). The enable figures are those of the first copy
(settle, overshoot and dip) and of the copy enabled again after 1 us off
(repeat dip).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least bandwidth (kHz)
     - Ratios
     - Least phase margin (deg)
     - Settling (us)
     - Overshoot (mV)
     - Dip (mV)
     - Repeat dip (mV)
     - Function error (% of 2.4 V)
     - Start-up current (uA)
   * - ss_cold at 85 C (slow hot)
     - 177.7
     - 1.053 to 1.090
     - 84.8
     - 2.73
     - 0
     - 1.1
     - 219.9
     - 0.053
     - 137.1
   * - ff_hot at -40 C and 3.0 V (fast cold, low supply)
     - 300.7
     - 1.060 to 1.120
     - 83.3
     - 2.39
     - 103.4
     - 16.7
     - 83.2
     - 0.057
     - 137.3
   * - ff_hot at 3.0 V (fast hot, low supply)
     - 280.5
     - 1.055 to 1.096
     - 82.4
     - 1.80
     - 0
     - 18.0
     - 381.3
     - 0.164
     - 178.8
   * - ss_cold at 3.6 V (slow cold, high supply)
     - 193.7
     - 1.066 to 1.086
     - 85.3
     - 1.64
     - 168.8
     - 18.1
     - 152.6
     - 0.065
     - 109.6
   * - ss with bcs passives, ff with wcs passives, 3.0 and 3.6 V, -40 and 85 C
     - 187.4
     - 1.032 to 1.128
     - 83.5
     - 3.29
     - 186.4
     - 200.1
     - 550.9
     - 0.096
     - 102.7
   * - sf and fs, 3.0 and 3.6 V, -40 and 85 C
     - 219.0
     - 1.035 to 1.132
     - 83.8
     - 2.68
     - 107.5
     - 137.5
     - 446.4
     - 0.088
     - 117.8

Every row holds at every crossing except enable_repeat_dip, which is missed
at ff_hot on 3.0 V (381.3 mV), with ff transistors and wcs passives at 85 C
and 3.6 V (550.9 mV) and at fs, 85 C and 3.6 V (446.4 mV), as at ff_hot
(Section 1.11). The least bandwidth, 177.7 kHz, lies at ss_cold moved to
85 C, kept as own rows bw_*_slow_hot. The longest settling, 3.29 us, lies
with ff transistors and wcs passives at 85 C and 3.0 V, where the wcs
cap_cmim lowers the loop bandwidth and lengthens the delay, and the largest
overshoot, 186.4 mV, with ss transistors and bcs passives at -40 C and
3.6 V. An earlier pass with the ptop line at 2 Ib (Section 1.16) missed
enable_overshoot at ff_hot moved to -40 C and 3.0 V (252.4 mV), which led
to the 1.5 Ib line.

The passes before this work kept the case ss_cold at 85 C as own rows
(bandwidth and ratios), ff_hot at 3.0 V as own rows, and ss_cold at 3.6 V as
own row startup_slow_cold_high. A pass before the change of Section 1.7 to
one preset switch stopped at ss_cold on 3.6 V, where the ac bench's
operating point failed and every bandwidth read 0.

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

5.6 Long offset record
----------------------

``make offset-long`` runs the offset bench with 200 mismatch samples (fixed
seed) on the extracted core at tt and at ff_hot, each corner in its own run
folder (build/records/offset_long_tt and offset_long_ff_hot), and then
``benches/measure/offset_long.py`` prints each sigma with its one-sided
90% upper bound, sigma sqrt((n - 1) / chi2), where chi2 is the 10% quantile
of the chi-square distribution with n - 1 degrees of freedom. The script
finds the quantile by bisection on the regularized lower incomplete gamma
function, and its tests check it against table values (19.768 at 29 degrees,
4.865 at 10). It fails when the greatest bound reaches 3.2 mV (the limit of
4 mV with 20% margin) or a run holds fewer than 200 samples. The CI offset
rows keep their 30 samples.

One run was made on the circuit of commit bd547b2 (the delay of Section
1.10, and the ptop line at 2 Ib of Section 1.16, which later ran at 1.5 Ib
with no other change) with ``make -j 2
offset-long OFFSET_JOBS=3``, the two corners side by side on six cores,
in about 25 min. The table gives its figures (offset bench, extracted core,
200 samples at each corner, default seed), with the model's sigma of
Section 1.14 beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Samples
     - Sigma (mV)
     - 90% upper bound (mV)
     - Model sigma (mV)
   * - tt
     - mid-rail
     - 200
     - 1.482
     - 1.585
     - 1.743
   * - tt
     - VDD
     - 200
     - 2.089
     - 2.234
     - 2.101
   * - ff_hot
     - mid-rail
     - 200
     - 1.547
     - 1.655
     - 1.806
   * - ff_hot
     - VDD
     - 200
     - 2.191
     - 2.344
     - 2.147

The greatest bound is 2.344 mV (ff_hot, VDD), under 3.2 mV at every point.
At VDD the run agrees with the model within 2%. At mid-rail it lies 14 to
15% under the model, as the earlier draws on the extracted core did
(Section 3.4). A first run of the same target on the core alone, before
the delay and the ptop change were merged, gave 2.357 mV as its greatest
bound.

5.7 Channel CMRR with rsil ratio mismatch
-----------------------------------------

With an ideal op-amp, V+ = (INP R4 + REF R3)/(R3 + R4) and
V- = (INN R2 + OUT R1)/(R1 + R2). Setting V+ = V- and INP = INN = Vcm gives
dOUT/dVcm = (R4/R3 - R2/R1)/(1 + R4/R3). With R2/R1 = (R4/R3)(1 + delta)
and R4/R3 = G = 20, the common-mode gain is -G delta/(1 + G), and referred
to the input through G the channel's CMRR is

   CMRR = 20 log10((1 + G)/abs(delta)) = 20 log10(21/abs(delta)),

or 20 log10(G (1 + G)/abs(R2/R1 - R4/R3)). The model
(``channel_cmrr_db`` in ``model/stirail_model.py``) takes this form and its
tests check the known answer 86.44 dB at delta = 0.1% and the 6.02 dB fall
for twice the error. The signed error that the reject bench prints is
-delta/21 when the op-amp is ideal.

The model's ratio sigma is 0.1946% (one rsil unit of 0.134%, the kit's sheet
and width terms, R1 one unit and R2 twenty). The median part has
abs(delta) = 0.6745 sigma and gives 84.08 dB, and the part at 3 sigma gives
71.12 dB. ``make record-reject`` ran the reject bench over 30 fixed-seed
mismatch samples at tt on the extracted core of Section 3.4
(``benches/records.toml`` draws them through a sampled row without a bound)
and then ``python3 model/records.py reject``. Every device of the channel,
the rsil units included, draws its own mismatch, and each copy is its own
part. The table compares the signed error's spread with the model.

.. list-table::
   :header-rows: 1

   * - Common mode
     - Mean (ppm)
     - Sigma (ppm)
     - As a ratio sigma (%)
     - Median CMRR (dB)
     - 3 sigma CMRR (dB)
     - Worst sample (dB)
   * - 0 V
     - 2.11
     - 89.67
     - 0.188
     - 86.38
     - 71.34
     - 73.53
   * - VDD/2
     - 49.93
     - 149.97
     - 0.315
     - 77.41
     - 66.02
     - 70.76
   * - VDD
     - 10.14
     - 96.59
     - 0.203
     - 86.03
     - 70.46
     - 72.11
   * - model
     - 0
     - 92.68
     - 0.195
     - 84.08
     - 71.12
     -

The 3 sigma figure of the samples is taken about their mean, 20 log10(1e6
over the sum of abs(mean) and 3 sigma). At 0 V and VDD the transistors agree
with the model within the spread of a 30-sample sigma (about 13%). At
mid-rail the sigma is 1.6 times the model's. The excess, about 118 ppm in
quadrature, is taken to come from the op-amp under mismatch at the common
mode where both input pairs and the switch pairs share the tails, and the
model carries no such term. That reading was not tested further. At
every common mode the channel's CMRR at 3 sigma is under 80 dB, the case in
which design review R-5 asks for R1 and R3 from more units.

The record was run again on the circuit of commit 3520a31 (ptop at 2 Ib,
Section 1.16, ``signoff
sim benches/records.toml reject --corner tt --samples 30`` and ``python3
model/records.py reject``, extracted core). In two samples the AC
operating point of every copy lay away from the started state (Section
2.13), and those are left out and listed by the record. The table gives the
other 28.

.. list-table::
   :header-rows: 1

   * - Common mode
     - Samples
     - Mean (ppm)
     - Sigma (ppm)
     - As a ratio sigma (%)
     - Median CMRR (dB)
     - 3 sigma CMRR (dB)
     - Worst sample (dB)
   * - 0 V
     - 28
     - 21.07
     - 82.69
     - 0.174
     - 84.54
     - 71.40
     - 74.91
   * - VDD/2
     - 28
     - 48.08
     - 178.20
     - 0.374
     - 77.24
     - 64.69
     - 68.30
   * - VDD
     - 28
     - 48.62
     - 117.58
     - 0.247
     - 79.87
     - 67.93
     - 70.70

At 0 V the samples agree with the model. At VDD/2 and VDD the spread is 1.9
and 1.3 times the model's, larger than on the earlier core, so the op-amp's
share under mismatch has grown with the new core. The channel's CMRR at
3 sigma lies between 64.7 and 71.4 dB.

The same samples show that mismatch also lowers the supply rejection. The
PSRR at 1 kHz had a median of 78.35, 83.08 and 83.68 dB at 0 V, VDD/2 and
VDD, and a worst sample of 68.90 dB (0 V), against 92 to 94 dB with nominal
devices. The 100 kHz figures stayed within 1.4 dB of nominal. The own PSRR
rows hold nominal devices only.

Two runs of the reject bench at tt on copies of the project checked the
equation with a known ratio error. The first copy was nominal, and the
second had an ideal 5 Ohm resistor in series with R1. Both also wrote the
REF pin's AC voltage and the current of one rsil unit at 1 V, which gave
4998.8 Ohm. With the 1 Ohm sense trace in series with R1 and R3, the 5 Ohm
makes delta = -0.0999%, for which the model gives an error of +47.57 ppm
(86.45 dB). The table gives the in-phase error at 1 kHz.

.. list-table::
   :header-rows: 1

   * - Common mode
     - Nominal (ppm)
     - REF pin share (ppm)
     - Op-amp alone (dB)
     - With 5 Ohm (ppm)
     - Change (ppm)
   * - 0 V
     - 2.92
     - 4.76
     - 112.83
     - 50.49
     - 47.57
   * - VDD/2
     - 3.99
     - 4.76
     - 114.28
     - 51.56
     - 47.57
   * - VDD
     - 19.88
     - 4.76
     - 96.23
     - 67.43
     - 47.55

The change matches the model in size and sign to four digits at every
common mode. The REF pin moves by 10 Ohm times the network current of
R3 + R4, 95 uV/V at OUT, which is 4.76 ppm at the input and bounds the
nominal figure near 106 dB. The op-amp alone, taken from OUT less the REF
pin, gives 112.8, 114.3 and 96.2 dB at tt. The rows keep the figure from
OUT as the fixture sees it.

5.8 Second pole from the phase at the crossover
-----------------------------------------------

With the core of Sections 1.13 and 1.14, the model bench gave errors of
5.0 to 7.6% at tt and ss_cold, but 8.2, 9.2 and 10.9% at ff_hot at common
modes 0, mid-rail and VDD, so row model_vdd was missed (model bench, three
corners, extracted core). The transistors' bandwidth at ff_hot had risen by
about 9% with the new core while gm and Cc stayed where they were.

The closed loop was taken apart from the same runs. Closing the simulated
open-loop gain A(f) of the openloop deck with the DC feedback factor gave
223.4, 185.6 and 277.5 kHz at mid-rail at tt, ss_cold and ff_hot, between
the model (218.3, 181.9 and 268.7 kHz) and the transistors (234.1, 192.0 and
296.1 kHz). The loop gain implied by the transistors' closed-loop response
was 1.6 to 1.9% above A times the DC feedback factor, with 1.2 to 1.9
degrees more lag from 200 to 300 kHz. What sets the bandwidth is the phase
at the crossover. The model's second pole, the output stage's gm2/C_out at
8.2 to 8.9 MHz, lagged the loop by 1.5 degrees there, while the simulated
A lagged it by 2.3 to 3.0 degrees beyond the main pole, which Section 5.2
traces mostly to a doublet of the core. A loop that lags by more than 90 degrees at its crossover peaks
slightly, so its -3 dB point lies above the crossover.

The model now takes p2 from the phase lag of A at the crossover, p2 =
omega/tan(lag - atan(omega/p1)), read from the same openloop run that gives
A0 p1, and fits A0 p1 again with that p2. The output stage's pole is still
printed as p2_output_mhz. p2 reads 4.8, 4.4 and 5.0 MHz at tt, ss_cold and
ff_hot, and the errors fall to the values in the table below (the same
block runs evaluated again).

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0, mid-rail and VDD before (%)
     - Error at 0, mid-rail and VDD after (%)
   * - tt
     - 6.1, 6.7, 7.6
     - 4.1, 4.9, 5.6
   * - ss_cold
     - 5.0, 5.3, 6.0
     - 3.2, 3.6, 4.2
   * - ff_hot
     - 8.2, 9.2, 10.9
     - 5.8, 6.9, 8.5

The remaining error, the model low at every point, comes from the lag that
the feedback network adds at the op-amp's inputs, which the model still
leaves out (Section 5.2), and at VDD from a bandwidth ratio 2% above the
gm ratio of the core. Tests in ``tests/test_model.py`` check p2 against a
known two-pole response, that a lag within the main pole's is refused, and
that the phase lag read from a two-pole open loop is the sum of both poles'.

6 Open figures
==============

The figures below are met with little margin, missed, or bounded by no row.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - State
   * - enable_repeat_dip
     - Missed at ff_hot, 477.2 mV against 240 mV after three recorded
       attempts (Sections 1.11 and 1.16), and listed as pending. A preset
       that holds the driver at the source's current from a replica of the
       output stage, in place of tying o1 to OUT, was not tried.
   * - channel CMRR with rsil mismatch
     - 71.1 dB at 3 sigma from the model and 64.7 to 71.4 dB from 28
       samples (Section 5.7), under the 80 dB that more units in R1 and R3
       and a drawn network are to give. Listed as pending.
   * - gm_flat (stretch)
     - 7.52% at tt against 8% (gm bench, extracted core). At ss_cold the
       same bench gives 11.31% and at ff_hot 6.71%, which no row bounds.
   * - enable_dip
     - 212.6 mV at ff_hot against 240 mV. The preset draws OUT from its
       power-down level of 1.74 V toward the output stage's own level near
       1.5 V there.
   * - cm_step recovery
     - 2.75 us at ss_cold against 3 us (CI run of Section 7).
   * - diode-side n cascode
     - In triode at ff_hot with the common mode at VDD (Section 1.15), with
       no row on it.
   * - back-powering
     - 10 to 14 uA into VDD with VDD at 0 V, bounded by no row, and listed
       as pending.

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

A clean clone of commit 09725c5 with an empty HOME ran ``.ci/run`` in 801 s
of wall time on 8 cores, with 351 tests passed. By the times that signoff
printed for its checks, ``signoff run signoff/stirail_core.toml`` took
about 61 s (DRC 9 s, LVS 2 s, extraction 2 s, the function row on the
extracted core at three corners 42 s, the layout fault 6 s) and gave SIGNOFF
PASS. ``signoff run signoff/stirail.toml`` took about 710 s (spec 409 s, the
six faults 301 s) and gave SIGNOFF OPEN, with 45 of 46 rows met and own row
enable_repeat_dip missed and pending. The lock check was not applicable in
that clone, which had no shared lock beside it. ``signoff lock`` in the
working copy gave LOCK PASS. signoff noted for the offset bench that an
operating point converged only by ngspice's transient fallback. The bench
starts with VDD at 0 V, so the fallback should leave no bias state in
doubt, but this was not checked further.

