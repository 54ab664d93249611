# ==============================================================================
# cmstep.py    Deviation and recovery after shunt common-mode steps
# ==============================================================================

import os

from common import MeasureError, channel_columns, column, crossing, emit, is_live, main, read_table, value_at

# 1% of the 2.4 V output span
BAND = 0.024

# OUT is taken as settled this long before the bus starts its next edge
GUARD = 0.2e-6

# deviation of a dead channel, the full output span
DEAD_DEVIATION_MV = 2400.0


def step_edges(times, bus):
    """Mid-level times of the bus's rise and of its later fall."""
    level = 0.5 * max(bus)
    rise = crossing(times, bus, level, rising=True)
    if rise is None:
        raise MeasureError("the bus never steps up")
    fall = crossing(times, bus, level, rising=False, after=rise)
    if fall is None:
        raise MeasureError("the bus never steps back down")
    return rise, fall


def live_at(time, times, out, reference, plus, minus):
    return is_live(*(value_at(times, signal, time) for signal in (out, reference, plus, minus)))


def recovery(edge, end, times, out, reference, plus, minus):
    """Largest deviation (mV) from OUT at the window's end, and the recovery time (us).

    The window runs from just before the edge to just before the next edge
    (or the end of the run). Recovery is the edge to the last time OUT lies
    outside 24 mV of its final value. A channel that is not live before the
    edge or at the window's end reads the full span and the whole window.
    """
    start = edge - GUARD
    if start < times[0] or end <= edge:
        raise MeasureError(f"no room for the window around the step at {1e6 * edge:.3f} us")
    if not (live_at(start, times, out, reference, plus, minus) and live_at(end, times, out, reference, plus, minus)):
        return DEAD_DEVIATION_MV, 1e6 * (end - edge)
    final = value_at(times, out, end)
    deviation = abs(value_at(times, out, start) - final)
    last_out = edge
    for time, value in zip(times, out):
        if start <= time <= end:
            deviation = max(deviation, abs(value - final))
            if abs(value - final) > BAND:
                last_out = max(last_out, time)
    return 1e3 * deviation, 1e6 * (last_out - edge)


def figures(table):
    times, out, reference, plus, minus = channel_columns(table, "step")
    rise, fall = step_edges(times, column(table, "v(bus)"))
    signals = (times, out, reference, plus, minus)
    rise_deviation, rise_recovery = recovery(rise, fall - GUARD, *signals)
    fall_deviation, fall_recovery = recovery(fall, times[-1], *signals)
    return [("rise_deviation_mv", rise_deviation), ("rise_recovery_us", rise_recovery),
            ("fall_deviation_mv", fall_deviation), ("fall_recovery_us", fall_recovery)]


def measure(folder):
    for name, value in figures(read_table(os.path.join(folder, "cmstep.dat"))):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
