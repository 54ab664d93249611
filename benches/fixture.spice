* ==============================================================================
* fixture.spice    Shunt model and channel fixtures for the benches
* ==============================================================================
* The bus source holds the shunt's centre tap at vcm through 0.1 Ohm. The load
* current is a bench source across LOAD_P and LOAD_N, so vsense = 10 mOhm x I.

.subckt shunt_model INP INN LOAD_P LOAD_N params: vcm=0
vbus      bus      0        {vcm}
rbus      bus      centre   0.1
rshunt_p  LOAD_P   centre   5m
rshunt_n  centre   LOAD_N   5m

* sense traces
rtrace_p  LOAD_P   INP      1
rtrace_n  LOAD_N   INN      1
.ends shunt_model

* ----------------------------------------------------------------------------
* Closed channel
* ----------------------------------------------------------------------------

.subckt channel VDD OUT EN_DRIVE REF_SOURCE LOAD_P LOAD_N params: vcm=0
xshunt    INP INN LOAD_P LOAD_N            shunt_model  vcm={vcm}
rref      REF_SOURCE  REF   10
ren       EN_DRIVE    EN    1k
cload     OUT         0     10p
xdut      VDD 0 INP INN REF OUT EN         stirail
.ends channel

* ----------------------------------------------------------------------------
* Channel with the amplifier output brought out for the loop probe
* ----------------------------------------------------------------------------

.subckt channel_open VDD AMP_OUT OUT EN_DRIVE REF_SOURCE LOAD_P LOAD_N params: vcm=0
xshunt    INP INN LOAD_P LOAD_N            shunt_model  vcm={vcm}
rref      REF_SOURCE  REF   10
ren       EN_DRIVE    EN    1k
cload     OUT         0     10p
xnet      INP INN REF OUT xp xn 0          stirail_rnet
xamp      VDD 0 xp xn AMP_OUT REF EN       stirail_amp
.ends channel_open

* ----------------------------------------------------------------------------
* Closed channel with the bus brought out
* ----------------------------------------------------------------------------
* The bench's own source drives BUS, which reaches the shunt's centre tap
* through the same 0.1 Ohm, so that the common mode can step or carry AC.

.subckt shunt_bus INP INN LOAD_P LOAD_N BUS
rbus      BUS      centre   0.1
rshunt_p  LOAD_P   centre   5m
rshunt_n  centre   LOAD_N   5m

* sense traces
rtrace_p  LOAD_P   INP      1
rtrace_n  LOAD_N   INN      1
.ends shunt_bus

.subckt channel_bus VDD OUT EN_DRIVE REF_SOURCE BUS LOAD_P LOAD_N
xshunt    INP INN LOAD_P LOAD_N BUS        shunt_bus
rref      REF_SOURCE  REF   10
ren       EN_DRIVE    EN    1k
cload     OUT         0     10p
xdut      VDD 0 INP INN REF OUT EN         stirail
.ends channel_bus
