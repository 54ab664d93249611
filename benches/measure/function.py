# ==============================================================================
# function.py    Transfer error at five shunt drops
# ==============================================================================

import os

from common import channel_columns, emit, ideal_out, main, read_table, value_at

MODES   = ("c0", "mid", "vdd")
SPAN    = 2.4
SAMPLES = (19.9e-6, 34.9e-6, 49.9e-6, 64.9e-6, 79.9e-6)
DROPS   = ("m60", "m30", "0", "p30", "p60")


def errors(table, mode):
    """OUT and its error against REF + 20 vsense at each sample."""
    times, out, reference, plus, minus = channel_columns(table, mode)
    outputs, found = [], []
    for time in SAMPLES:
        expected = ideal_out(*(value_at(times, signal, time) for signal in (reference, plus, minus)))
        outputs.append(value_at(times, out, time))
        found.append(abs(outputs[-1] - expected))
    return outputs, found


def figures(table):
    worst_error = 0.0
    lines = []
    for mode in MODES:
        outputs, found = errors(table, mode)
        for drop, output, error in zip(DROPS, outputs, found):
            lines.append((f"out_{mode}_{drop}mv_v", output))
            lines.append((f"error_{mode}_{drop}mv_mv", 1e3 * error))
        worst_error = max(worst_error, max(found))
    lines.append(("err_pct", 100 * worst_error / SPAN))
    return lines


def measure(folder):
    table = read_table(os.path.join(folder, "function.dat"))
    for name, value in figures(table):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
