# ==============================================================================
# startup.py    Least supply current after each power-up case
# ==============================================================================

import os

from common import channel_columns, column, emit, is_live, main, mean_over, read_table, value_at

CASES  = ("fast", "slow", "toggle")
WINDOW = 5e-6


def live_over(table, case, start, stop):
    """True when OUT of the copy stays within the live band from start to stop."""
    times, *signals = channel_columns(table, case)
    checked = [start, stop] + [time for time in times if start < time < stop]
    return all(is_live(*(value_at(times, signal, time) for signal in signals)) for time in checked)


def case_currents(table):
    """Mean supply current magnitude of each case over the last 5 us, 0 where OUT is not live."""
    times = column(table, "time")
    stop = times[-1]
    start = stop - WINDOW
    currents = {}
    for case in CASES:
        current = abs(mean_over(times, column(table, f"i(vsupply_{case})"), start, stop))
        currents[case] = current if live_over(table, case, start, stop) else 0.0
    return currents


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
