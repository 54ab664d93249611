# ==============================================================================
# backpower.py    Back-powering currents with VDD at 0 V
# ==============================================================================

import os

from common import MeasureError, column, emit, main, mean_over, read_table

WINDOW         = 10e-6
BUS_LEVEL      = 3.6
BUS_TOLERANCE  = 0.01
VDD_TOLERANCE  = 0.001


def window_samples(times, values, start):
    return [value for time, value in zip(times, values) if time >= start]


def check_levels(times, supply, bus, start):
    """VDD must stay at 0 V and the bus must sit at 3.6 V through the window."""
    worst_supply = max(abs(value) for value in window_samples(times, supply, start))
    if worst_supply > VDD_TOLERANCE:
        raise MeasureError(f"VDD reaches {1e3 * worst_supply:.1f} mV in the window, it must stay at 0 V")
    worst_bus = max(abs(value - BUS_LEVEL) for value in window_samples(times, bus, start))
    if worst_bus > BUS_TOLERANCE:
        raise MeasureError(f"the bus is {1e3 * worst_bus:.1f} mV away from {BUS_LEVEL} V in the window")


def figures(table):
    times = column(table, "time")
    stop = times[-1]
    start = stop - WINDOW
    if start < times[0]:
        raise MeasureError(f"the transient ends at {stop:g} s, shorter than the {WINDOW:g} s window")
    check_levels(times, column(table, "v(vdd)"), column(table, "v(bus)"), start)

    # ngspice counts a source's current positive from its plus terminal
    # through the source, so the REF figure takes the opposite sign.
    into_vdd = mean_over(times, column(table, "i(vsupply)"), start, stop)
    from_ref = -mean_over(times, column(table, "i(vref_source)"), start, stop)
    return [("ivdd_ua", 1e6 * abs(into_vdd)), ("iref_ua", 1e6 * from_ref)]


def measure(folder):
    for name, value in figures(read_table(os.path.join(folder, "backpower.dat"))):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
