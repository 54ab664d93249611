.. ==============================================================================
.. design_review.rst    Review findings and the tests that cover them
.. ==============================================================================

==========================
Stirail design review
==========================

1 Plan review
=============

The first plan was read against the specification by reviewers who had no part
in it. Each finding below was shown with a failing case worked by hand at the
worst corner, and the plan was changed before the first circuit was drawn. The
covering test is a bench of ``signoff/stirail.toml`` unless the row says
otherwise. Serious findings are listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ss_cold, vcm = 0, vsense = +60 mV. R2 needs 29 uA at OUT = 2.7 V and
       an 18Ib output source gives 26 to 31 uA, so OUT stops near 2.43 V.
     - serious
     - 30Ib output source, driver sized to sink 110 uA at OUT = 0.3 V.
     - Row function at ss_cold. ``make record-driver`` prints the driver's
       least current as ``driver_min_ua`` on the schematic (the function
       bench printed 25.1 uA at ss_cold before the output stage was drawn).
   * - DR-2
     - An overdrive of 0.2 V at 4Ib leaves the mid-rail devices in moderate
       inversion, and gm(rail)/gm(mid) reaches 1.22 at ss_cold.
     - serious
     - 0.3 V overdrive at the mid-rail current, gm_eff near 16.7 uS, Cc near
       0.55 pF, degenerated top sources and bottom mirror.
     - The ac bench at all three corners (rows bw_ratio_cm0 and
       bw_ratio_vdd), and the gm bench at each corner, which prints
       ``gmid_n_vdd_per_v`` of a main n device from the bias current. The
       gm/Id at mid-rail was read from the schematic before the core was
       drawn (Section 4), since the devices of an extracted core cannot be
       probed by name.
   * - DR-3
     - cap_cmim is 10% high at ss_cold, so a model with the nominal Cc
       predicts 10% more bandwidth than the transistors.
     - serious
     - gm/Cc from the open-loop simulation at the run's corner. The model
       reads A0 p1 where the loaded op-amp's gain falls through 21, and no
       netlist value of Cc enters it.
     - Rows model_cm0, model_mid and model_vdd of the model bench at tt,
       ss_cold and ff_hot. ``tests/test_model.py`` checks that a crossover
       1.1 times lower gives a Cc 1.1 times higher and a bandwidth 1.1 times
       lower, within 1%.
   * - DR-4
     - With the bias dead every offset sample gives the same vos, so the
       sigma is zero and the offset rows pass.
     - serious
     - Offset from a transient that starts in a settled power-down, and a
       0 to 30 mV step that must move OUT by 0.6 V within 2%, or the run
       stops with an error.
     - The offset bench run once outside CI with the start-up fault patch
       applied. Its record is in Section 4.
   * - DR-5
     - With the start-up held off OUT never moves, and a settling time taken
       against the run's own final value reads 0 us.
     - serious
     - settle_us reads 40 unless OUT 40 us after the edge lies within 48 mV of
       REF + 20 vsense.
     - Fault ``startup_held_off_settle`` on row settle.
   * - DR-6
     - With the bias dead the passive path R1 + R2 into the load passes
       about 160 kHz, so the bandwidth rows pass at ss_cold.
     - serious
     - The ac bench reads a bandwidth of 0 unless abs(H) at 1 kHz lies within
       2% of 20.
     - Fault ``startup_held_off_bw_mid`` on row bw_mid.
   * - M-1
     - The model had no finite DC gain, so its gain error was zero.
     - minor
     - T(s) carries A0 of the core and output stage.
     - The model bench prints gain_error_mid_pct from the simulated A0.
       ``tests/test_model.py`` checks the gain error against beta A0 and
       that half the gm doubles it.
   * - M-2
     - The extra-pair fault must move a figure of the model.
     - minor
     - The model bench prints its own bandwidths and ratios.
     - Own rows model_ratio_cm0 and model_ratio_vdd. Fault
       ``extra_pair_tail_4ib_model`` fails model_ratio_cm0, and fault
       ``extra_pair_tail_4ib`` fails bw_ratio_cm0 on the transistors.
   * - M-3
     - A loop probe inside the amplifier misses the network and load.
     - minor
     - The Tian probe sits between the amplifier output and the network.
     - The loop bench (``channel_open`` fixture).
   * - M-4
     - The top sources' gm ratio to gm_eff was above the planned 1.3.
     - minor
     - rppd degeneration of the top sources.
     - Rows vos_mid and vos_vdd. Section 2 records the offset failure that
       followed from narrow degeneration resistors.
   * - M-5
     - The bottom fold window shrinks to 0.55 V at ff_hot with the p pair's
       well on its source.
     - minor
     - The main p pair's n-well is tied to VDD.
     - ``blocks/stirail_core.spice`` (body terminals), and row bw_cm0 at
       ff_hot.

2 Second review of the plan
===========================

A second reading of the plan and the specification found the two cases
below. Nothing was simulated for that reading. Both were then run on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ff_hot, vcm = VDD, vsense = -60 mV. With the driver gate on o1 the
       driver is in deep triode at OUT = 0.3 V, and the bandwidth falls to
       about 90 kHz, while the ac bench tested only vsense = 0.
     - serious
     - An NMOS source follower between o1 and the driver gate keeps the
       driver saturated at OUT = 0.3 V. The ac and loop benches run nine
       copies, at vsense of -60, 0 and +60 mV at each common mode, and every
       copy's figure is judged.
     - Rows bw_* and pm_* (three output levels each). At ff_hot the least
       bandwidth of the nine copies is 275 kHz (ac bench, schematic).
   * - 2
     - ff at 85 C and 3.0 V, vcm = VDD. The 1.0 V limit on each top source's
       drop was computed at 3.6 V. At 3.0 V the n pair's threshold is about
       0.1 V lower, so only 0.9 V is allowed.
     - moderate
     - None was needed. At that point the top source drops 0.89 V and the
       n pair keeps 0.13 V of drain-source voltage above its saturation
       voltage (operating point of the ac bench at ff_hot, vdd = 3.0 V).
     - Own rows bw_cm0_fast_hot_low, bw_mid_fast_hot_low,
       bw_vdd_fast_hot_low and both ratio rows at ff_hot and 3.0 V, and the
       fast_hot_low line of ``make crossings``.

3 Review of the first circuit
=============================

The landed channel was then read as netlists and waveforms, and its benches
were run one at a time on the schematic. Every locked row held at the three
corners. CR-1 and CR-2 were repaired in the circuit, and the crossings of
CR-3 were run once the core was drawn, on its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - Enable bench at ss_cold, 40 mV at mid-rail. OUT rises from 1.46 V to
       2.99 V within 0.2 us of the EN edge and stays near VDD for about
       1 us, because the output source follows pbias while o1 and drive
       are still held at VSS.
     - moderate
     - o1 is tied to OUT for a timer's length after the edge, so the stage
       biases itself where the driver sinks the source current, and drive
       is held at VSS until pbias turns the source on. The start-up switch
       moved above its long load.
     - Own row enable_overshoot (``overshoot_mv`` of the enable bench, at
       most 240 mV at every corner), and row settle.
   * - CR-2
     - gm bench at tt. The n pair alone gives 18.5 uS against 16.2 uS for
       the p pair, the transitions peak at 19.2 and 20.6 uS, row gm_flat
       reads 26.3% and bw_ratio_vdd 1.138.
     - moderate
     - The n pair is narrower, so that both pairs give the same gm at 4Ib,
       and each switch device is three times its main device, so that the
       steering and the main pair's turn-on overlap.
     - Row gm_flat at tt and the ratio rows at every corner. The gm bench
       at the three corners is recorded in the design notes.
   * - CR-3
     - The beta multiplier sets gm near 1/R, so the bandwidth follows the
       passives. The crossings run so far never moved the passives against
       the transistors.
     - minor
     - None was needed. The crossings were run with ss transistors and bcs
       passives, ff transistors and wcs passives, and the sf and fs
       processes, each at both ends of supply and temperature.
     - ``make crossings``, recorded in the design notes, and the own rows
       kept from the worst case.

4 Records of runs outside CI
============================

The runs below were made with ``signoff sim`` on a copy of the project, on the
schematic, and are not repeated in CI.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Finding
     - Run
     - Result
   * - DR-4
     - Offset bench at tt, 30 samples, with
       ``tests/faults/startup_held_off.patch`` applied.
     - Void as intended. All 30 runs stopped with an error, because the
       30 mV step moved OUT by -0.015 V instead of 0.6 V.
   * - DR-5, DR-6
     - Enable and ac benches at tt, ss_cold and ff_hot with the start-up
       patch applied.
     - settle_us reads 40 at every corner. Every bandwidth reads 0 at tt and
       ff_hot. At ss_cold one mid-rail copy starts (198.8 kHz) and the other
       bandwidths read 0, so row bw_mid still fails.
   * - DR-1
     - Function bench at ss_cold.
     - The driver's least current is 25.1 uA (``driver_min_ua``) and the
       largest error 0.076% of 2.4 V.
   * - DR-2
     - gm bench once at each corner.
     - gm/Id of xn_inp is 6.68 V^-1 at mid-rail and 3.63 V^-1 at VDD (tt),
       8.31 and 4.49 V^-1 (ss_cold), 5.43 and 2.94 V^-1 (ff_hot). The gm at
       mid-rail is 16.3, 15.1 and 17.7 uS.
   * - Case 2
     - ac bench at ff_hot with ``--at vdd=3.0``, and an operating point of
       its copies at vcm = VDD.
     - Least bandwidth 274 kHz, ratios 0.965 to 1.113. The n pair has
       vds of 0.68 to 0.73 V against a saturation voltage of 0.545 V, and
       each top source drops 0.89 V.

5 Review of the drawn core and the model
========================================

The channel with its core drawn and extracted was read as netlists and
waveforms, its benches were run one at a time, and device operating points
were read on the schematic at the worst corner. Every locked row held at
the three corners. The findings below were repaired in the circuit or given
a bench. CR-6 and CR-9 were repaired with the output stage of Section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-4
     - Offset bench, 30 samples. vos_vdd read 3.42 mV at ff_hot in one CI
       run, and a 30-sample sigma has a spread of about 13%. The top sources
       and the bottom mirror carried about 92% of the model's variance at
       mid-rail.
     - serious
     - Top sources of 100u/5u with 6 um rppd, bottom mirror of 80u/7u with
       4 um rppd, core drawn again (design notes, Sections 1.13 and 3.5).
       The model's sigma is at most 2.15 mV at 0, mid-rail and VDD at every
       corner.
     - Rows vos_mid and vos_vdd, and ``make offset-long``, 200 samples at
       tt and ff_hot on the extracted core with each sigma's 90% upper
       bound (design notes, Section 5.6).
   * - CR-5
     - Enable bench, ss_cold: settling 5.77 us, set by an RC timer of rhigh
       and cap_cmim. A dip of up to 256 mV against the direction of travel
       at ff_hot was bounded by no row.
     - moderate
     - The preset lets go on a delay that starts at ready, a 0.25 Ib copy
       of pbias into 0.54 pF, cleared while ready is low (design notes,
       Section 1.10). The ptop line runs at 1.5 Ib (Section 1.15).
     - Own rows settle_fast (at most 4 us), enable_dip and
       enable_repeat_dip (at most 240 mV) at every corner, beside settle,
       enable_overshoot, settle_repeat and enable_repeat_overshoot.
       enable_repeat_dip is missed at ff_hot and stands in the pending list.
   * - CR-6
     - Supply bench, tt: 138.2 uA, of which the class-A source is about
       75 uA, sized for the coldest corner.
     - minor
     - The source runs from its own beta multiplier with rsil, whose current
       falls little when cold, and is sized for the network's need at
       30 % less current (design notes, Section 1.17).
     - Own row idd_target (at most 115 uA at tt), row function at every
       corner, the driver's least current from ``make record-driver``, and
       the function bench at the crossings.
   * - CR-7
     - No bench moved the shunt's common mode, so the glitch at OUT and its
       recovery were not known.
     - moderate
     - None was needed in the circuit. The cmstep bench steps the common
       mode from 0 to VDD and back in 100 ns with 40 mV across the shunt.
     - Own rows cm_step_rise_recovery and cm_step_fall_recovery (at most
       3 us) at every corner. The deviation is printed and recorded (design
       notes, Section 2.12).
   * - CR-8
     - ff_hot, common mode VDD, schematic: the main n pair had VDS 0.88 V
       against VDSsat 0.63 V and gm/gds 155.
     - moderate
     - pcas from a replica of a top source and its rppd, so the fold node
       follows the top sources' own drop. At the same point VDS is 1.11 V
       and gm/gds 373 (design notes, Section 1.12).
     - The core_devices record on the schematic at three corners, before
       and after. The reject bench with own rows opamp_cmrr_*_1k and
       psrr_*_1k (at least 80 dB) at every corner, and fault
       startup_held_off_opamp_cmrr_mid.
   * - CR-9
     - Startup bench with VDD at 0 V: 10 to 14 uA flow from the shunt and
       REF into VDD.
     - minor
     - The current is the network's own and is stated as a power-off
       figure. The park switch on OUT is an NMOS whose gate is low with VDD
       at 0 V, so it adds none.
     - Bench backpower and own row backpower (at most 40 uA at every
       corner, design notes, Section 2.14).

5.1 Reading of the planned repairs
----------------------------------

A reading of the repairs above against the netlists and the design notes
found the cases below before they were built. Each is covered as the table
says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - A preset released at ready frees o1 with the driver while ptop, pcas
       and ncas still charge.
     - serious
     - A delay from ready that scales as 1/Ib, cleared in power-down.
     - Rows enable_overshoot, enable_dip, settle and settle_fast. A release
       0.1 us after ready gave a dip of 1508 mV at tt (design notes,
       Section 1.10, attempt 1).
   * - R-2
     - A lower overdrive or a lower fold node gives the n pair no headroom.
     - serious
     - A higher fold node, and the offset gain from area.
     - The core_devices record (design notes, Section 1.12).
   * - R-3
     - An ac rejection bench passes a channel that never starts.
     - serious
     - The reject bench first starts the channel in a transient from
       VDD = 0, and a copy that has not started reads 0 dB.
     - Fault startup_held_off_opamp_cmrr_mid.
   * - R-4
     - An output source on its own bias escapes the hold and the release.
     - serious
     - source_ready senses the source's own line, and the release waits for
       it (design notes, Section 1.16).
     - The enable rows at every corner.
   * - R-5
     - A nominal network measures the op-amp's CMRR, not the channel's.
     - serious
     - The rows are named opamp_cmrr. The channel's CMRR, 20 log10(21 /
       abs(delta)) with delta the relative error of R2/R1 against R4/R3, is
       84.1 dB for the median part and 71.1 dB at 3 sigma from the model.
     - ``make record-reject``, 30 samples at tt (design notes, Section
       5.7). The 3-sigma figure was under 80 dB, which finding LR-1 of
       Section 7 mends.
   * - R-6
     - A back-powering bound of 20 uA cannot be met.
     - target
     - The own row is set at 40 uA.
     - Own row backpower, 29.5 to 31.8 uA at the three corners.

6 Review of the margins landing
===============================

The enable sequence, the back-powering and the rejection were run away from
the benches' points on the extracted core. The findings below, and the
readings of their repairs, were built with the output stage of the design
notes, Sections 1.16 and 1.17.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-10
     - Enable at common modes 0, VDD/2 and VDD, both signs, first and
       repeated enable: OUT leaps to 1.9 to 2.4 V after every edge, 1083 mV
       against the travel at VDD/2, -40 mV, after 1 us off (tt).
     - serious
     - OUT parked at REF in power-down, the source on its own line released
       at ready, o1 held at a replica's level until a release that waits
       for the source line and a delay from ready.
     - Benches enable, enable_cm0 and enable_vdd with own rows on 24 mV
       settling (4 us) and both excursions (240 mV) at every corner. Fault
       source_on_pbias_enable_mid_against.
   * - R-7
     - A 4 us row on 1 % of a 0.70 V final value fails every -40 mV copy at
       ss_cold.
     - serious
     - The new copies settle into 24 mV, 1 % of the span. Rows settle and
       settle_fast keep their own point.
     - Rows enable_*_settle_span.
   * - R-8
     - A source line held until a ready that senses that line never starts.
     - serious
     - ready releases the source line, and source_ready, which senses it,
       gates the release.
     - The enable rows at every corner.
   * - R-9
     - A switch that holds OUT at REF with VDD at 0 V back-powers VDD.
     - serious
     - The park switch is an NMOS with its body on VSS and its gate on a
       line that is low with VDD at 0 V.
     - Own row backpower at every corner.
   * - R-10
     - A second self-biased bias can rest dead behind the start-up row.
     - moderate
     - The source bias has its own start-up. The startup bench runs at a
       common mode of 0 V with 40 mV across the shunt and reads 0 uA where
       OUT is not live.
     - Fault source_bias_held_off_startup on row startup.

7 Review of the drawn leaves
============================

The network, bias, output stage and enable buffer were drawn, and every
channel bench was run on the five extracted leaves. The findings below came
from those runs and from slips planted in the network's script.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - R1 and R3 of one unit each set nearly all of the ratio's mismatch,
       71.1 dB of channel CMRR at 3 sigma.
     - serious
     - R1 and R3 of four parallel strings of four units, 80.8 dB at 3 sigma.
     - Own row channel_cmrr (model, from the network's schematic) and
       ``make record-reject``.
   * - LR-2
     - One unit of R2 joined into a string of R1 in the network's script.
     - serious
     - The slip is a planted test bug, so the product needs none.
     - Faults rnet_units_moved (lvs) and rnet_units_moved_function (row
       function).
   * - LR-3
     - Two units swapped between R1 and R3 at the array's ends, which moves
       their centroids 7 um apart.
     - moderate
     - None. No check catches it, because the wiring is unchanged, LVS does
       not compare resistor bodies and the benches draw no mismatch.
     - Not covered. The order is held by the script's mirrored pattern.
   * - LR-4
     - o1 and out trunks side by side add 20.4 fF to the Miller capacitor,
       and o1's wiring to nbias and park slows the enable settling.
     - serious
     - out and o1 in opposite trunk fields, o1 a quiet net, Miller and delay
       capacitors trimmed for the drawn wiring.
     - Rows enable_*_settle_span and the bandwidth rows at every corner.
   * - LR-5
     - The AC analyses at ss_cold find no operating point with every leaf
       extracted.
     - serious
     - A 1 TOhm shunt on every node in the decks with an AC analysis.
     - The bandwidth, phase-margin, rejection and model rows at ss_cold.
   * - LR-6
     - Benches that probe a device of a leaf fail once that leaf is drawn.
     - moderate
     - Ib from a bench copy of the reference diode; the driver's current
       from a record on the schematic.
     - The gm and model benches at every corner, ``make record-driver``.

8 Review of the macro
=====================

The five leaves were placed into one macro, and its configuration was run
with the whole channel extracted as one layout. The findings below came
from the first runs of that configuration, from the description of
signoff's LVS check, which fails an ideal element, and from a slip planted
in the macro's script.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR-1
     - The channel's schematic held the estimated wire loads between the
       leaves, the kit's cparasitic, an ideal element that no layout can
       match, so the macro could not pass LVS against it.
     - serious
     - The loads were removed from stirail_amp and from the benches that
       build the op-amp from its leaves. The drawn wires replace them in
       the macro's extraction.
     - LVS of signoff/stirail_top.toml, and ``make record-macro``, which
       compares the bandwidth and settling of the macro with those of the
       leaves extracted apart (Stirail design notes, Section 3.13).
   * - MR-2
     - The Metal5 strap of o1 between the core and the output stage left
       out of the macro's script.
     - serious
     - The slip is a planted test bug, so the product needs none.
     - Fault macro_o1_open (lvs).
   * - MR-3
     - xp and xn reach the core over wires of unequal length when the core
       is not centred on the network, which unbalances the capacitance at
       the op-amp's inputs.
     - moderate
     - The core's input trunks sit on the network's axis, and the two wires
       are mirror images of 268.5 and 269.2 um.
     - Not covered by a check. The placement is held by the script's
       coordinates.
   * - MR-4
     - The macro takes 218,400 um^2 for 101,048 um^2 of leaves, with the
       area above the network's left half empty.
     - minor
     - None. The network's length and the centred core set it (Stirail
       design notes, Section 3.13).
     - Not covered.


9 Review of the datasheet
=========================

Simulations away from the benches' corners and start states found the case
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS-1
     - Datasheet and README stated the enable bounds, sampler lead time, REF
       currents, operating range and channel CMRR beyond their runs'
       conditions.
     - moderate
     - Statements narrowed to their runs.
     - The pending list holds the misses.
