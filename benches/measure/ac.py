# ==============================================================================
# ac.py    Closed-loop bandwidth and common-mode ratios
# ==============================================================================

import math
import os

from common import GAIN, MeasureError, column, emit, first_fall, is_live, main, read_table, value_at

MODES  = ("c0", "mid", "vdd")
LEVELS = ("n", "z", "p")


def bandwidth_khz(frequencies, response):
    """-3 dB bandwidth of one copy, or 0 where the channel is dead.

    A gain at 1 kHz more than 2% from 20 marks a dead channel, because the
    passive path R1 + R2 into the load alone passes about 160 kHz.
    """
    magnitudes = [abs(value) for value in response]
    gain = value_at(frequencies, magnitudes, 1e3)
    if abs(gain / GAIN - 1) > 0.02:
        return 0.0
    corner = first_fall(frequencies, magnitudes, gain / 2 ** 0.5)
    if corner is None:
        raise MeasureError("the response never falls 3 dB")
    return corner / 1e3


def peaking_db(frequencies, response):
    """Largest gain over the gain at 1 kHz, in dB; 0 for a response that only falls."""
    magnitudes = [abs(value) for value in response]
    gain = value_at(frequencies, magnitudes, 1e3)
    highest = max(magnitude for frequency, magnitude in zip(frequencies, magnitudes) if frequency >= 1e3)
    return max(0.0, 20 * math.log10(highest / gain))


def started(start, copy):
    """OUT at the end of the start-up transient lies within 48 mV of REF + 20 vsense."""
    return is_live(*(column(start, f"v({name})")[-1]
                     for name in (f"out_{copy}", f"xch_{copy}.ref", f"xch_{copy}.inp", f"xch_{copy}.inn")))


def figures(table, start):
    frequencies = column(table, "frequency")
    lines, peaking = [], 0.0
    for level in LEVELS:
        bandwidth = {}
        for mode in MODES:
            copy = mode + level
            bandwidth[mode] = 0.0
            response = column(table, f"v(out_{copy})")
            if started(start, copy):
                bandwidth[mode] = bandwidth_khz(frequencies, response)
                if bandwidth[mode] > 0:
                    peaking = max(peaking, peaking_db(frequencies, response))
        middle = bandwidth["mid"]
        ratio_cm0 = bandwidth["c0"] / middle if middle > 0 else 0.0
        ratio_vdd = bandwidth["vdd"] / middle if middle > 0 else 0.0
        lines += [("bw_cm0_khz", bandwidth["c0"]), ("bw_mid_khz", middle),
                  ("bw_vdd_khz", bandwidth["vdd"]), ("ratio_cm0", ratio_cm0),
                  ("ratio_vdd", ratio_vdd)]
    return lines + [("peaking_db", peaking)]


def measure(folder):
    table = read_table(os.path.join(folder, "ac.dat"))
    start = read_table(os.path.join(folder, "ac_start.dat"))
    for name, value in figures(table, start):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
