# ==============================================================================
# resistor_noise.py    Resistor thermal noise against 4kTR
# ==============================================================================

import math
import os

from common import MeasureError, column, emit, main, read_table

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
KINDS     = ("rsil", "rppd")


def thermal_nv(resistance, celsius):
    """sqrt(4kTR) in nV/sqrt(Hz)."""
    return 1e9 * math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * resistance)


def figures(table):
    celsius = column(table, "v(temperature)")[0]
    lines = []
    for kind in KINDS:
        voltage = column(table, f"v({kind}_node)")[0]
        current = column(table, f"i(vmeter_{kind})")[0]
        density = column(table, f"{kind}_density_nv")[0]
        if current <= 0 or voltage <= 0:
            raise MeasureError(f"{kind} carries {current:g} A at {voltage:g} V, no resistance to compare")
        thermal = thermal_nv(voltage / current, celsius)
        lines += [(f"{kind}_noise_ratio", density / thermal), (f"{kind}_noise_nv", density),
                  (f"{kind}_4ktr_nv", thermal)]
    return lines


def measure(folder):
    for name, value in figures(read_table(os.path.join(folder, "resistor_noise.dat"))):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
