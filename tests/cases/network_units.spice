* ==============================================================================
* network_units.spice    Small network for the unit count of the model
* ==============================================================================

.subckt network INP INN REF OUT xp xn VSS
xr3_a    INP     xp      VSS  rsil  w=0.5u  l=370u
xr3_b    INP     xp      VSS  rsil  w=0.5u  l=370u
xr4_1    xp      r4_1    VSS  rsil  w=0.5u  l=370u
xr4_2    r4_1    r4_2    VSS  rsil  w=0.5u  l=370u
xr4_3    r4_2    REF     VSS  rsil  w=0.5u  l=370u
xr1_a    INN     xn      VSS  rsil  w=0.5u  l=370u
xr1_b    INN     xn      VSS  rsil  w=0.5u  l=370u
xr2_1    xn      r2_1    VSS  rsil  w=0.5u  l=370u
xr2_2    r2_1    r2_2    VSS  rsil  w=0.5u  l=370u
xr2_3    r2_2    OUT     VSS  rsil  w=0.5u  l=370u
.ends network
