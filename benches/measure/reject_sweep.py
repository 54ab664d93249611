# ==============================================================================
# reject_sweep.py    Rejection against frequency from the sweep deck
# ==============================================================================

import os

import reject
from common import MeasureError, column, emit, main, read_table

KINDS  = (("cm", "opamp_cmrr"), ("ps", "psrr"))
POINTS = ((10.0, "10"), (1e3, "1k"), (100e3, "100k"), (1e6, "1meg"), (10e6, "10meg"))
FILES  = ("reject_sweep.dat", "reject_sweep_start.dat", "reject_sweep_op.dat")


def curves(table, start, point):
    """Frequencies, and the rejection (dB) of every copy at each with its live flag.

    The rejection is the reject bench's, 20 log10(20/|dOUT/dV|). The second
    result maps (kind, mode) to (rejections, live), where a copy is live if
    it started and its AC operating point is the started state.
    """
    frequencies = column(table, "frequency")
    if len(frequencies) < 2 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasureError("the sweep's frequencies do not rise")
    found = {}
    for kind, _ in KINDS:
        for mode in reject.MODES:
            copy = f"{kind}_{reject.COPIES[mode]}"
            live = reject.operating(start, point, copy) and reject.started(start, copy)
            rejections = [reject.rejection_db(value) for value in column(table, f"v(out_{copy})")]
            found[(kind, mode)] = (rejections, live)
    return frequencies, found


def figures(table, start, point):
    frequencies, found = curves(table, start, point)
    lines = []
    for kind, name in KINDS:
        for mode in reject.MODES:
            rejections, live = found[(kind, mode)]
            for frequency, label in POINTS:
                value = reject.response_at(frequencies, rejections, frequency)
                lines.append((f"{name}_{mode}_{label}_db", value if live else reject.DEAD_DB))
    return lines


def read(folder):
    return [read_table(os.path.join(folder, name)) for name in FILES]


def measure(folder):
    for name, value in figures(*read(folder)):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
