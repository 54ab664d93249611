Stirail resistor thermal noise check, rsil and rppd
* ==============================================================================
* resistor_noise.sp    Thermal noise of one rsil and one rppd unit
* ==============================================================================
* Each resistor hangs from its node to ground on 1 uA, so that its operating
* point and its DC resistance are defined. The open node's noise density at
* 1 kHz should equal sqrt(4kTR). A meter source in series reads the current.
* The B source carries the simulation temperature, in C, for the 4kT term.

* rsil unit of the difference network
irsil       0         rsil_node   dc 1u  ac 1
vmeter_rsil rsil_node rsil_top    0
xrsil       rsil_top  0           0    rsil  w=0.5u  l=370u

* rppd unit of the bottom mirror
irppd       0         rppd_node   dc 1u  ac 1
vmeter_rppd rppd_node rppd_top    0
xrppd       rppd_top  0           0    rppd  w=2u    l=92u

btemperature temperature 0 v=temper

.control
set wr_singlescale
set wr_vecnames

op
let rsil_ohm = v(rsil_node) / i(vmeter_rsil)
let rppd_ohm = v(rppd_node) / i(vmeter_rppd)
let kelvin   = v(temperature) + 273.15
let rsil_thermal_nv = 1e9 * sqrt(4 * boltz * kelvin * rsil_ohm)
let rppd_thermal_nv = 1e9 * sqrt(4 * boltz * kelvin * rppd_ohm)

* one frequency, 1 kHz, for each node; a single-frequency run keeps no
* integrated plot, so the two spectra land in noise1 and noise2
noise v(rsil_node) irsil dec 1 1k 1k
noise v(rppd_node) irppd dec 1 1k 1k
setplot op1
let rsil_density_nv = 1e9 * noise1.onoise_spectrum
let rppd_density_nv = 1e9 * noise2.onoise_spectrum
let rsil_ratio = rsil_density_nv / rsil_thermal_nv
let rppd_ratio = rppd_density_nv / rppd_thermal_nv
print rsil_ohm rsil_density_nv rsil_thermal_nv rsil_ratio
print rppd_ohm rppd_density_nv rppd_thermal_nv rppd_ratio

* data for benches/measure/resistor_noise.py
wrdata resistor_noise.dat v(temperature) v(rsil_node) i(vmeter_rsil) rsil_density_nv v(rppd_node) i(vmeter_rppd) rppd_density_nv
.endc

.end
