# ==============================================================================
# enable.py    Settling, overshoot and dip after the enable edge
# ==============================================================================

import os

from common import MeasureError, channel_columns, column, emit, is_live, main, read_table, value_at

BAND   = 0.01
WINDOW = 40e-6

# overshoot and dip of a dead channel, the full output span
DEAD_EXCURSION_MV = 2400.0


def rising_edge(times, drive):
    """Time at which the EN drive first crosses half its final level."""
    level = 0.5 * max(drive)
    for index in range(1, len(times)):
        if drive[index - 1] < level <= drive[index]:
            share = (level - drive[index - 1]) / (drive[index] - drive[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError("EN never rises")


def final_state(times, drive, out, reference, plus, minus):
    """Edge, window end, OUT 40 us after the edge, and whether the channel is live there.

    A channel whose OUT then lies more than 48 mV from REF + 20 vsense is dead.
    """
    edge = rising_edge(times, drive)
    end = edge + WINDOW
    if end > times[-1] * (1 + 1e-9):
        raise MeasureError(f"the run ends {1e6 * (end - times[-1]):.3f} us before the window")
    end = min(end, times[-1])
    final = value_at(times, out, end)
    live = is_live(final, *(value_at(times, signal, end) for signal in (reference, plus, minus)))
    return edge, end, final, live


def settle_us(times, drive, out, reference, plus, minus):
    """Edge to the last exit from the 1% band around OUT 40 us after the edge.

    A dead channel never settled and reads 40 us, so that it fails the row.
    """
    edge, end, final, live = final_state(times, drive, out, reference, plus, minus)
    if not live:
        return 1e6 * WINDOW
    band = BAND * abs(final)
    last_out = edge
    for time, value in zip(times, out):
        if edge <= time <= end and abs(value - final) > band:
            last_out = time
    return 1e6 * (last_out - edge)


def excursion_mv(times, drive, out, reference, plus, minus, against):
    """Largest excursion of OUT after the edge, along or against the direction of travel.

    Along the travel it is taken beyond the final value, against it from OUT
    at the edge, so that a monotonic approach reads 0 either way. A dead
    channel reads the full span, so that it fails the row.
    """
    edge, end, final, live = final_state(times, drive, out, reference, plus, minus)
    if not live:
        return DEAD_EXCURSION_MV
    after = [value for time, value in zip(times, out) if edge <= time <= end]
    start = value_at(times, out, edge)
    if against:
        excursion = start - min(after) if start <= final else max(after) - start
    else:
        excursion = max(after) - final if start <= final else final - min(after)
    return 1e3 * max(0.0, excursion)


def overshoot_mv(*signals):
    return excursion_mv(*signals, against=False)


def dip_mv(*signals):
    return excursion_mv(*signals, against=True)


def after_fall(times, drive, *signals):
    """The data from EN's first fall on, so that the next rise is the re-enable."""
    level = 0.5 * max(drive)
    for index in range(1, len(times)):
        if drive[index - 1] >= level > drive[index]:
            return [times[index:], drive[index:]] + [signal[index:] for signal in signals]
    raise MeasureError("EN never falls")


def figures(table):
    times, out, reference, plus, minus = channel_columns(table, "mid")
    signals = (times, column(table, "v(en_drive)"), out, reference, plus, minus)
    times, out, reference, plus, minus = channel_columns(table, "repeat")
    repeat = after_fall(times, column(table, "v(en_repeat)"), out, reference, plus, minus)
    return [("settle_us", settle_us(*signals)), ("overshoot_mv", overshoot_mv(*signals)),
            ("dip_mv", dip_mv(*signals)),
            ("settle_repeat_us", settle_us(*repeat)), ("overshoot_repeat_mv", overshoot_mv(*repeat)),
            ("dip_repeat_mv", dip_mv(*repeat))]


def measure(folder):
    for name, value in figures(read_table(os.path.join(folder, "enable.dat"))):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
