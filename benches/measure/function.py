# ==============================================================================
# function.py    Transfer error and least driver current
# ==============================================================================

import os

from common import channel_columns, column, emit, ideal_out, main, read_table, value_at

MODES   = ("c0", "mid", "vdd")
SPAN    = 2.4
SAMPLES = (19.9e-6, 34.9e-6, 49.9e-6, 64.9e-6, 79.9e-6)
DROPS   = ("m60", "m30", "0", "p30", "p60")


def driver_column(mode):
    return f"@n.xch_{mode}.xdut.xamp.xout.xdriver.nsg13_hv_nmos[ids]"


def errors_and_currents(table, mode):
    """OUT, its error against REF + 20 vsense, and driver current, at each sample."""
    times, out, reference, plus, minus = channel_columns(table, mode)
    driver = column(table, driver_column(mode))
    outputs, errors, currents = [], [], []
    for time in SAMPLES:
        expected = ideal_out(*(value_at(times, signal, time) for signal in (reference, plus, minus)))
        outputs.append(value_at(times, out, time))
        errors.append(abs(outputs[-1] - expected))
        currents.append(abs(value_at(times, driver, time)))
    return outputs, errors, currents


def figures(table):
    worst_error = 0.0
    least_current = None
    lines = []
    for mode in MODES:
        outputs, errors, currents = errors_and_currents(table, mode)
        for drop, output, error in zip(DROPS, outputs, errors):
            lines.append((f"out_{mode}_{drop}mv_v", output))
            lines.append((f"error_{mode}_{drop}mv_mv", 1e3 * error))
        worst_error = max(worst_error, max(errors))
        least = min(currents)
        least_current = least if least_current is None else min(least_current, least)
    lines.append(("err_pct", 100 * worst_error / SPAN))
    lines.append(("driver_min_ua", 1e6 * least_current))
    return lines


def measure(folder):
    table = read_table(os.path.join(folder, "function.dat"))
    for name, value in figures(table):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
