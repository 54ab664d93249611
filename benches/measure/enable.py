# ==============================================================================
# enable.py    Settling time after the enable edge
# ==============================================================================

import os

from common import MeasureError, channel_columns, column, emit, is_live, main, read_table, value_at

BAND   = 0.01
WINDOW = 40e-6


def rising_edge(times, drive):
    """Time at which the EN drive first crosses half its final level."""
    level = 0.5 * max(drive)
    for index in range(1, len(times)):
        if drive[index - 1] < level <= drive[index]:
            share = (level - drive[index - 1]) / (drive[index] - drive[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError("EN never rises")


def settle_us(times, drive, out, reference, plus, minus):
    """Edge to the last exit from the 1% band around OUT 40 us after the edge.

    A channel whose OUT then lies more than 48 mV from REF + 20 vsense never
    settled, and reads 40 us, so that a dead channel fails the row.
    """
    edge = rising_edge(times, drive)
    end = edge + WINDOW
    if end > times[-1] * (1 + 1e-9):
        raise MeasureError(f"the run ends {1e6 * (end - times[-1]):.3f} us before the window")
    end = min(end, times[-1])
    final = value_at(times, out, end)
    if not is_live(final, *(value_at(times, signal, end) for signal in (reference, plus, minus))):
        return 1e6 * WINDOW
    band = BAND * abs(final)
    last_out = edge
    for time, value in zip(times, out):
        if edge <= time <= end and abs(value - final) > band:
            last_out = time
    return 1e6 * (last_out - edge)


def measure(folder):
    table = read_table(os.path.join(folder, "enable.dat"))
    times, out, reference, plus, minus = channel_columns(table, "mid")
    emit("settle_us", settle_us(times, column(table, "v(en_drive)"), out, reference, plus, minus))


if __name__ == "__main__":
    main(measure)
