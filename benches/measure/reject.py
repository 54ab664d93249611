# ==============================================================================
# reject.py    Op-amp common-mode and channel supply rejection
# ==============================================================================

import math
import os

from common import GAIN, MeasureError, column, emit, is_live, main, read_table, value_at

MODES       = ("cm0", "mid", "vdd")
COPIES      = {"cm0": "c0", "mid": "mid", "vdd": "vdd"}
FREQUENCIES = ((1e3, "1k"), (100e3, "100k"))

# a copy that never started reads 0 dB, and an input error of 1 (the whole
# drive reaches OUT with the signal gain)
DEAD_DB        = 0.0
DEAD_ERROR_PPM = 1e6

# the cm copies' load step, 0 to 40 mV at 30 us, and the gain band that
# marks a running loop
BEFORE_STEP = 29.9e-6
GAIN_BAND   = 0.02

# largest distance of OUT at the AC operating point from the started level
OPERATING_BAND = 0.01


def response_at(frequencies, response, frequency):
    """The AC point at exactly this frequency (within 0.1%)."""
    for index, value in enumerate(frequencies):
        if abs(value / frequency - 1) < 1e-3:
            return response[index]
    raise MeasureError(f"no AC point at {frequency:g} Hz")


def rejection_db(response):
    """20 log10(20/|dOUT/dV|): the drive referred to the input through the signal gain."""
    magnitude = abs(response)
    if not magnitude > 0:
        raise MeasureError("a response of 0 at OUT; the AC drive is not connected")
    return 20 * math.log10(GAIN / magnitude)


def input_error_ppm(response):
    """Signed in-phase part of dOUT/dV referred to the input, in ppm."""
    return 1e6 * response.real / GAIN


def started(start, copy):
    """OUT at the end of the start-up transient lies within 48 mV of REF + 20 vsense."""
    return is_live(*(column(start, f"v({name})")[-1]
                     for name in (f"out_{copy}", f"xch_{copy}.ref", f"xch_{copy}.inp", f"xch_{copy}.inn")))


def tracking(start, copy):
    """OUT's step across the load step is 20 times vsense's, within 2%.

    Under mismatch the offset moves OUT by 21 times the op-amp's offset, often
    beyond 48 mV, so the signed error that the mismatch record reads is kept
    wherever the loop runs, and a copy whose loop does not follow the step
    reads the failing error.
    """
    times = column(start, "time")
    out, plus, minus = (column(start, f"v({name})") for name in (f"out_{copy}", f"xch_{copy}.inp", f"xch_{copy}.inn"))
    sense = [high - low for high, low in zip(plus, minus)]
    step = sense[-1] - value_at(times, sense, BEFORE_STEP)
    if abs(step) < 1e-3:
        raise MeasureError(f"copy {copy}: the load step moves vsense by {1e3 * step:.3f} mV")
    gain = (out[-1] - value_at(times, out, BEFORE_STEP)) / step
    return abs(gain / GAIN - 1) <= GAIN_BAND


def operating_shift(start, point, copy):
    """OUT at the AC operating point less the started level before the load step (V)."""
    started_level = value_at(column(start, "time"), column(start, f"v(out_{copy})"), BEFORE_STEP)
    return column(point, f"v(out_{copy})")[-1] - started_level


def operating(start, point, copy):
    """OUT at the AC operating point lies within 10 mV of the started level."""
    return abs(operating_shift(start, point, copy)) <= OPERATING_BAND


def figures(table, start, point):
    frequencies = column(table, "frequency")
    lines = []
    for kind, name in (("cm", "opamp_cmrr"), ("ps", "psrr")):
        for mode in MODES:
            copy = f"{kind}_{COPIES[mode]}"
            response = column(table, f"v(out_{copy})")
            same = operating(start, point, copy)
            live = same and started(start, copy)
            for frequency, label in FREQUENCIES:
                value = response_at(frequencies, response, frequency)
                lines.append((f"{name}_{mode}_{label}_db", rejection_db(value) if live else DEAD_DB))
            if kind == "cm":
                value = response_at(frequencies, response, FREQUENCIES[0][0])
                kept = same and tracking(start, copy)
                lines.append((f"cm_error_{mode}_1k_ppm", input_error_ppm(value) if kept else DEAD_ERROR_PPM))
                lines.append((f"operating_shift_{mode}_mv", 1e3 * operating_shift(start, point, copy)))
    return lines


def measure(folder):
    table = read_table(os.path.join(folder, "reject.dat"))
    start = read_table(os.path.join(folder, "reject_start.dat"))
    point = read_table(os.path.join(folder, "reject_op.dat"))
    for name, value in figures(table, start, point):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
