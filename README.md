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
power-down from EN complete it.

## 1 Block diagram

```
        R3 5k              R4 100k
 INP ---/\/\---+----------/\/\/\---- REF
               | xp
               +--[+ stirail_core  o1 --> stirail_out      ]--+---- OUT (10 pF)
               +--[- pairs, switches,      follower, CS, Cc ]  |
               | xn  summing cascode                           |
 INN ---/\/\---+----------/\/\/\-------------------------------+
        R1 5k              R2 100k
 EN ---> stirail_en ---> enable, enable_b ---> stirail_bias ---> bias lines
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
| OUT | output | 0.3 to 2.7 V into 10 pF | REF + 20 (INP - INN), high impedance in power-down |
| EN | input | 0 or VDD | high enables the channel |

## 3 Results

The figures below come from one CI run of `signoff run signoff/stirail.toml`
on a clean clone, on the schematic (no layout is extracted yet). Each is the
worst value over the corners tt, ss_cold (3.0 V, -40 C) and ff_hot (3.6 V,
85 C) and over every copy that its bench prints, and names the bench and the
corner where it occurred.

| Row | Limit | Worst | Bench | Corner |
|---|---|---|---|---|
| bw_cm0 | at least 150 kHz | 199.2 kHz | ac | ss_cold |
| bw_mid | at least 150 kHz | 195.2 kHz | ac | ss_cold |
| bw_vdd | at least 150 kHz | 219.8 kHz | ac | ss_cold |
| bw_ratio_cm0 | 0.8 to 1.2 | 0.958 (greatest 1.021) | ac | ff_hot |
| bw_ratio_vdd | 0.8 to 1.2 | 1.138 (least 1.126) | ac | tt |
| pm_cm0 | at least 60 deg | 86.0 deg | loop | ff_hot |
| pm_mid | at least 60 deg | 85.2 deg | loop | ff_hot |
| pm_vdd | at least 60 deg | 84.9 deg | loop | ff_hot |
| settle | at most 10 us | 3.72 us | enable | ss_cold |
| vos_mid | sigma at most 4 mV | 2.92 mV (30 samples) | offset | ff_hot |
| vos_vdd | sigma at most 4 mV | 2.26 mV (30 samples) | offset | ff_hot |
| idd | at most 180 uA | 137.4 uA | supply | tt |
| ipd | at most 50 nA at 85 C | 4.93 nA | powerdown | ff_hot |
| function_tt | at most 1% of 2.4 V | 0.062% | function | tt |
| function | at most 2% of 2.4 V | 0.109% | function | ff_hot |
| startup | at least 5 uA | 102.9 uA | startup | ss_cold |
| model_cm0, model_mid, model_vdd | at most 10% | not measured, the model is not built yet | model | none |
| gm_flat (stretch) | at most 8% | 26.3% | gm | tt |

Every bandwidth and phase-margin figure covers nine channel copies, the three
common modes at OUT of 0.3, 1.5 and 2.7 V. The own rows at ff_hot and 3.0 V
give a least bandwidth of 274.2 kHz and ratios of 0.965 to 1.113. Rows not yet
met, and parts not yet built, stand in `signoff/pending`.

## 4 Files

| Path | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: stirail_rnet, stirail_bias, stirail_core, stirail_out, stirail_en, and the levels stirail_amp and stirail |
| benches/ | plain ngspice decks, one a bench, and the shunt fixture |
| benches/measure/ | Python scripts that compute each bench's figures from its data |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | tests of the measurement scripts (test inputs in tests/cases), and fault patches in tests/faults |
| doc/ | design review and design notes |

## 5 Running

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the ihp-sg13g2 kit under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list, `signoff/pending`, which is
printed at the end of every test run.

On a fresh machine, from the project's root:

```
make sim          # main job: the function bench at tt, OUT against the shunt drop
.ci/run           # installs what the tests use, then runs make test
```

`make test` runs the measurement tests with pytest, then
`signoff run signoff/stirail.toml` whole, and prints `signoff/pending`.
`make bench BENCH=ac CORNER=ss_cold` runs one bench at one corner, and
`make crossings` runs the crossing corners outside CI.
