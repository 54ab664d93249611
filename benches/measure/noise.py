# ==============================================================================
# noise.py    Input-referred and output noise of the channel
# ==============================================================================

import math
import os

from common import GAIN, MeasureError, column, emit, first_fall, ideal_out, is_live, main, mean_over, read_table, value_at

PINS       = ("v(out_mid)", "v(xch_mid.ref)", "v(xch_mid.inp)", "v(xch_mid.inn)")
REFERENCE  = 1e3
IN_START   = 10.0
OUT_BAND   = (10.0, 100e6)
GAIN_LIMIT = 0.02
EDGE       = 1e-6


def check_live(table, row, label):
    """OUT must lie within 48 mV of REF + 20 vsense."""
    out, reference, plus, minus = (column(table, name)[row] for name in PINS)
    if not is_live(out, reference, plus, minus):
        expected = ideal_out(reference, plus, minus)
        raise MeasureError(f"{label}: OUT at {out:.4f} V, expected {expected:.4f} V")


def band_rms(frequencies, densities, start, stop):
    """RMS over start to stop of a density per sqrt(Hz), trapezoid rule on its square.

    Band edges within a relative 1e-6 of the data's ends are moved onto them,
    because ngspice writes the last point of a sweep with rounding.
    """
    low, high = frequencies[0], frequencies[-1]
    if not start < stop or start < low * (1 - EDGE) or stop > high * (1 + EDGE):
        raise MeasureError(f"band {start:g} to {stop:g} Hz lies outside the data ({low:g} to {high:g} Hz)")
    start, stop = max(start, low), min(stop, high)
    power = [density ** 2 for density in densities]
    return math.sqrt(mean_over(frequencies, power, start, stop) * (stop - start))


def same_grid(first, second):
    return len(first) == len(second) and all(abs(a - b) <= EDGE * a for a, b in zip(first, second))


def bandwidth_hz(frequencies, gain):
    """First -3 dB fall of |gain| above the reference frequency."""
    magnitudes = [abs(value) for value in gain]
    level = value_at(frequencies, magnitudes, REFERENCE) / math.sqrt(2)
    above = [index for index, f in enumerate(frequencies) if f >= REFERENCE]
    corner = first_fall(frequencies[above[0]:], magnitudes[above[0]:], level)
    if corner is None:
        raise MeasureError("the response never falls 3 dB above 1 kHz")
    return corner


def figures(start, operating_point, response, spectrum):
    check_live(start, -1, "start-up transient")
    check_live(operating_point, 0, "operating point of the ac and noise runs")

    frequencies = column(response, "frequency")
    if not same_grid(frequencies, column(spectrum, "frequency")):
        raise MeasureError("the ac and noise runs have different frequencies")

    # shunt drop per ampere of load current, and OUT over the shunt drop
    drop = [plus - minus for plus, minus in zip(column(response, "v(xch_mid.inp)"), column(response, "v(xch_mid.inn)"))]
    if any(value == 0 for value in drop):
        raise MeasureError("the shunt drop is zero in the ac run")
    gain = [out / sense for out, sense in zip(column(response, "v(out_mid)"), drop)]
    low_gain = value_at(frequencies, [abs(value) for value in gain], REFERENCE)
    if abs(low_gain / GAIN - 1) > GAIN_LIMIT:
        raise MeasureError(f"gain at 1 kHz is {low_gain:.3f}, not within 2% of {GAIN:g}")
    bandwidth = bandwidth_hz(frequencies, gain)

    # current noise of the load source times the shunt drop per ampere
    output = column(spectrum, "onoise_spectrum")
    referred = [current * abs(sense) for current, sense in zip(column(spectrum, "inoise_spectrum"), drop)]

    return [("noise_in_1k_nv", 1e9 * value_at(frequencies, referred, 1e3)),
            ("noise_in_10k_nv", 1e9 * value_at(frequencies, referred, 1e4)),
            ("noise_out_1k_nv", 1e9 * value_at(frequencies, output, 1e3)),
            ("noise_in_rms_uv", 1e6 * band_rms(frequencies, referred, IN_START, bandwidth)),
            ("noise_out_rms_uv", 1e6 * band_rms(frequencies, output, *OUT_BAND)),
            ("bw_khz", bandwidth / 1e3)]


def measure(folder):
    tables = [read_table(os.path.join(folder, name))
              for name in ("noise_start.dat", "noise_op.dat", "noise_ac.dat", "noise_spectrum.dat")]
    for name, value in figures(*tables):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
