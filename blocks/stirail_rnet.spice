* ==============================================================================
* stirail_rnet.spice    Gain-20 rsil difference network
* ==============================================================================
* Every resistor is one 5 kOhm rsil unit (w=0.5u l=370u), so R2/R1 and R4/R3 are
* ratios of identical units and follow the corner together. Each unit is its own
* instance, never m=, so that each draws its own mismatch.

.subckt stirail_rnet INP INN REF OUT xp xn VSS

* R3 input unit, plus side
xr3      INP     xp      VSS  rsil  w=0.5u  l=370u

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

* R1 input unit, minus side
xr1      INN     xn      VSS  rsil  w=0.5u  l=370u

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

* wire loads, network to op-amp inputs
xwire_xp xp      VSS     cparasitic  c=30f
xwire_xn xn      VSS     cparasitic  c=30f

.ends stirail_rnet
