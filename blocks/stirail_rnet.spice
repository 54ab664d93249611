* ==============================================================================
* stirail_rnet.spice    Gain-20 rsil difference network
* ==============================================================================
* Every resistor is built of 5 kOhm rsil units (w=0.5u l=370u), so R2/R1
* and R4/R3 are ratios of identical units and follow the corner together.
* R2 and R4 are twenty units in series. R1 and R3 are four parallel strings
* of four, 5 kOhm as one unit but sixteen units of area, which takes the
* ratio's 3-sigma mismatch from 0.58 % to 0.19 %. Each unit is its own
* instance, never m=, so that each draws its own mismatch.

.subckt stirail_rnet INP INN REF OUT xp xn VSS

* R3 input, plus side: four strings of four units
xr3_a1   INP     r3_a1   VSS  rsil  w=0.5u  l=370u
xr3_a2   r3_a1   r3_a2   VSS  rsil  w=0.5u  l=370u
xr3_a3   r3_a2   r3_a3   VSS  rsil  w=0.5u  l=370u
xr3_a4   r3_a3   xp      VSS  rsil  w=0.5u  l=370u
xr3_b1   INP     r3_b1   VSS  rsil  w=0.5u  l=370u
xr3_b2   r3_b1   r3_b2   VSS  rsil  w=0.5u  l=370u
xr3_b3   r3_b2   r3_b3   VSS  rsil  w=0.5u  l=370u
xr3_b4   r3_b3   xp      VSS  rsil  w=0.5u  l=370u
xr3_c1   INP     r3_c1   VSS  rsil  w=0.5u  l=370u
xr3_c2   r3_c1   r3_c2   VSS  rsil  w=0.5u  l=370u
xr3_c3   r3_c2   r3_c3   VSS  rsil  w=0.5u  l=370u
xr3_c4   r3_c3   xp      VSS  rsil  w=0.5u  l=370u
xr3_d1   INP     r3_d1   VSS  rsil  w=0.5u  l=370u
xr3_d2   r3_d1   r3_d2   VSS  rsil  w=0.5u  l=370u
xr3_d3   r3_d2   r3_d3   VSS  rsil  w=0.5u  l=370u
xr3_d4   r3_d3   xp      VSS  rsil  w=0.5u  l=370u

* R4 feedback string, plus side
xr4_1    xp      r4_1    VSS  rsil  w=0.5u  l=370u
xr4_2    r4_1    r4_2    VSS  rsil  w=0.5u  l=370u
xr4_3    r4_2    r4_3    VSS  rsil  w=0.5u  l=370u
xr4_4    r4_3    r4_4    VSS  rsil  w=0.5u  l=370u
xr4_5    r4_4    r4_5    VSS  rsil  w=0.5u  l=370u
xr4_6    r4_5    r4_6    VSS  rsil  w=0.5u  l=370u
xr4_7    r4_6    r4_7    VSS  rsil  w=0.5u  l=370u
xr4_8    r4_7    r4_8    VSS  rsil  w=0.5u  l=370u
xr4_9    r4_8    r4_9    VSS  rsil  w=0.5u  l=370u
xr4_10   r4_9    r4_10   VSS  rsil  w=0.5u  l=370u
xr4_11   r4_10   r4_11   VSS  rsil  w=0.5u  l=370u
xr4_12   r4_11   r4_12   VSS  rsil  w=0.5u  l=370u
xr4_13   r4_12   r4_13   VSS  rsil  w=0.5u  l=370u
xr4_14   r4_13   r4_14   VSS  rsil  w=0.5u  l=370u
xr4_15   r4_14   r4_15   VSS  rsil  w=0.5u  l=370u
xr4_16   r4_15   r4_16   VSS  rsil  w=0.5u  l=370u
xr4_17   r4_16   r4_17   VSS  rsil  w=0.5u  l=370u
xr4_18   r4_17   r4_18   VSS  rsil  w=0.5u  l=370u
xr4_19   r4_18   r4_19   VSS  rsil  w=0.5u  l=370u
xr4_20   r4_19   REF     VSS  rsil  w=0.5u  l=370u

* R1 input, minus side: four strings of four units
xr1_a1   INN     r1_a1   VSS  rsil  w=0.5u  l=370u
xr1_a2   r1_a1   r1_a2   VSS  rsil  w=0.5u  l=370u
xr1_a3   r1_a2   r1_a3   VSS  rsil  w=0.5u  l=370u
xr1_a4   r1_a3   xn      VSS  rsil  w=0.5u  l=370u
xr1_b1   INN     r1_b1   VSS  rsil  w=0.5u  l=370u
xr1_b2   r1_b1   r1_b2   VSS  rsil  w=0.5u  l=370u
xr1_b3   r1_b2   r1_b3   VSS  rsil  w=0.5u  l=370u
xr1_b4   r1_b3   xn      VSS  rsil  w=0.5u  l=370u
xr1_c1   INN     r1_c1   VSS  rsil  w=0.5u  l=370u
xr1_c2   r1_c1   r1_c2   VSS  rsil  w=0.5u  l=370u
xr1_c3   r1_c2   r1_c3   VSS  rsil  w=0.5u  l=370u
xr1_c4   r1_c3   xn      VSS  rsil  w=0.5u  l=370u
xr1_d1   INN     r1_d1   VSS  rsil  w=0.5u  l=370u
xr1_d2   r1_d1   r1_d2   VSS  rsil  w=0.5u  l=370u
xr1_d3   r1_d2   r1_d3   VSS  rsil  w=0.5u  l=370u
xr1_d4   r1_d3   xn      VSS  rsil  w=0.5u  l=370u

* R2 feedback string, minus side
xr2_1    xn      r2_1    VSS  rsil  w=0.5u  l=370u
xr2_2    r2_1    r2_2    VSS  rsil  w=0.5u  l=370u
xr2_3    r2_2    r2_3    VSS  rsil  w=0.5u  l=370u
xr2_4    r2_3    r2_4    VSS  rsil  w=0.5u  l=370u
xr2_5    r2_4    r2_5    VSS  rsil  w=0.5u  l=370u
xr2_6    r2_5    r2_6    VSS  rsil  w=0.5u  l=370u
xr2_7    r2_6    r2_7    VSS  rsil  w=0.5u  l=370u
xr2_8    r2_7    r2_8    VSS  rsil  w=0.5u  l=370u
xr2_9    r2_8    r2_9    VSS  rsil  w=0.5u  l=370u
xr2_10   r2_9    r2_10   VSS  rsil  w=0.5u  l=370u
xr2_11   r2_10   r2_11   VSS  rsil  w=0.5u  l=370u
xr2_12   r2_11   r2_12   VSS  rsil  w=0.5u  l=370u
xr2_13   r2_12   r2_13   VSS  rsil  w=0.5u  l=370u
xr2_14   r2_13   r2_14   VSS  rsil  w=0.5u  l=370u
xr2_15   r2_14   r2_15   VSS  rsil  w=0.5u  l=370u
xr2_16   r2_15   r2_16   VSS  rsil  w=0.5u  l=370u
xr2_17   r2_16   r2_17   VSS  rsil  w=0.5u  l=370u
xr2_18   r2_17   r2_18   VSS  rsil  w=0.5u  l=370u
xr2_19   r2_18   r2_19   VSS  rsil  w=0.5u  l=370u
xr2_20   r2_19   OUT     VSS  rsil  w=0.5u  l=370u

.ends stirail_rnet
