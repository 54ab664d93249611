# ==============================================================================
# supply.py    Enabled and power-down supply current
# ==============================================================================

import os
import sys

from common import MeasureError, column, emit, main, mean_over, read_table

MODES         = ("c0", "mid", "vdd")
ENABLED_FLOOR = 50e-6

# bench: data file, window, figure, unit scale
BENCHES = {
    "supply":    ("supply.dat",    25e-6, 30e-6, "idd_ua",   1e6),
    "powerdown": ("powerdown.dat", 20e-6, 30e-6, "ipd_na",   1e9),
}


def currents(table, start, stop):
    """Mean supply current magnitude of each copy over the window."""
    times = column(table, "time")
    return {mode: abs(mean_over(times, column(table, f"i(vsupply_{mode})"), start, stop))
            for mode in MODES}


def figures(bench, table):
    _, start, stop, name, scale = BENCHES[bench]
    values = currents(table, start, stop)
    if bench == "supply":
        # An enabled channel that draws under 50 uA has a dead bias.
        for mode, value in values.items():
            if value < ENABLED_FLOOR:
                raise MeasureError(f"copy {mode} draws {1e6 * value:.3f} uA enabled, the bias is dead")
    return [(name, scale * values[mode]) for mode in MODES]


def measure_bench(bench, folder):
    table = read_table(os.path.join(folder, BENCHES[bench][0]))
    for name, value in figures(bench, table):
        emit(name, value)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"Error: name one bench of {', '.join(BENCHES)}")
        sys.exit(1)
    main(lambda folder: measure_bench(sys.argv[1], folder))
