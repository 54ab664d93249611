# ==============================================================================
# startup.py    Least supply current after each power-up case
# ==============================================================================

import os

from common import column, emit, main, mean_over, read_table

CASES  = ("fast", "slow", "toggle")
WINDOW = 5e-6


def case_currents(table):
    """Mean supply current magnitude of each case over the last 5 us."""
    times = column(table, "time")
    stop = times[-1]
    return {case: abs(mean_over(times, column(table, f"i(vsupply_{case})"), stop - WINDOW, stop))
            for case in CASES}


def figures(table):
    currents = case_currents(table)
    lines = [(f"case_{case}_ua", 1e6 * currents[case]) for case in CASES]
    lines.append(("idd_min_ua", 1e6 * min(currents.values())))
    return lines


def measure(folder):
    for name, value in figures(read_table(os.path.join(folder, "startup.dat"))):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
