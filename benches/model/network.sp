Stirail rsil network feedback factors
* ==============================================================================
* network.sp    Feedback factors of the rsil network
* ==============================================================================
* One copy is driven at OUT and one at REF, each with every other terminal at
* 0 V. xn then reads R1/(R1 + R2) and xp reads R3/(R3 + R4).

vdrive_out      drive_out   0           1
vdrive_ref      drive_ref   0           1

xminus          0 0 0 drive_out   minus_xp minus_xn 0           stirail_rnet
xplus           0 0 drive_ref 0   plus_xp  plus_xn  0           stirail_rnet

.control
set wr_singlescale
set wr_vecnames
op
wrdata network.dat v(minus_xn) v(plus_xp)
.endc

.end
