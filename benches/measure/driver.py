# ==============================================================================
# driver.py    Least driver current at OUT = 2.7 V
# ==============================================================================

import os

from common import channel_columns, column, emit, is_live, main, read_table, value_at

MODES  = ("c0", "mid", "vdd")
SAMPLE = 29.9e-6


def driver_column(mode):
    return f"@n.xch_{mode}.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids]"


def figures(table):
    """Driver current of each copy, and the least; a dead copy reads 0 uA."""
    lines = []
    for mode in MODES:
        times, out, reference, plus, minus = channel_columns(table, mode)
        current = abs(value_at(times, column(table, driver_column(mode)), SAMPLE))
        levels = [value_at(times, signal, SAMPLE) for signal in (out, reference, plus, minus)]
        lines.append((f"driver_{mode}_ua", 1e6 * current if is_live(*levels) else 0.0))
    lines.append(("driver_min_ua", min(value for _, value in lines)))
    return lines


def measure(folder):
    table = read_table(os.path.join(folder, "driver.dat"))
    for name, value in figures(table):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
