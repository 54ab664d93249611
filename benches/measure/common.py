# ==============================================================================
# common.py    Table reading and figure printing for bench scripts
# ==============================================================================

import cmath
import glob
import math
import os
import re
import sys


# channel gain, and the band around REF + 20 vsense (2% of 2.4 V) that a live
# channel's OUT lies in
GAIN       = 20.0
LIVE_LIMIT = 0.048


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under one name (real, then
    imaginary part), so a repeated name joins its pair into one complex column.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"no data rows in {path}")

    header = lines[0]
    layout = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            layout.append((name, index, True))
            index += 2
        else:
            layout.append((name, index, False))
            index += 1

    columns = {name: [] for name, _, _ in layout}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: unreadable number")
        for name, start, is_complex in layout:
            if is_complex:
                columns[name].append(complex(values[start], values[start + 1]))
            else:
                columns[name].append(values[start])
    for name, values in columns.items():
        if not all(cmath.isfinite(value) for value in values):
            raise MeasureError(f"{path}: column {name} holds a non-finite value")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


def sample_figures(folder, names):
    """Named figures of every mismatch sample of one bench run, in sample order.

    folder holds the run's CORNER_sample_N folders, each with its post.log.
    Returns (sample folder name, {name: value}) a sample.
    """
    samples = sorted(glob.glob(os.path.join(folder, "*_sample_*")),
                     key=lambda path: int(path.rsplit("_", 1)[-1]))
    if not samples:
        raise MeasureError(f"no mismatch samples in {folder}")
    found_all = []
    for sample in samples:
        path = os.path.join(sample, "post.log")
        if not os.path.isfile(path):
            raise MeasureError(f"missing {path}")
        with open(path) as handle:
            found = dict(re.findall(r"^(\S+) = (\S+)\s*$", handle.read(), re.MULTILINE))
        figures = {}
        for name in names:
            try:
                figures[name] = float(found[name])
            except (KeyError, ValueError):
                raise MeasureError(f"{path} has no readable {name}")
            if not math.isfinite(figures[name]):
                raise MeasureError(f"{path}: {name} is not finite")
        found_all.append((os.path.basename(sample), figures))
    return found_all


def channel_columns(table, copy):
    """Time, OUT, REF pin and shunt terminals of one channel copy xch_COPY."""
    return (column(table, "time"), column(table, f"v(out_{copy})"), column(table, f"v(xch_{copy}.ref)"),
            column(table, f"v(xch_{copy}.inp)"), column(table, f"v(xch_{copy}.inn)"))


# ------------------------------------------------------------------------------
# Signal helpers
# ------------------------------------------------------------------------------

def ideal_out(reference, plus, minus):
    """OUT of an ideal channel: REF + 20 (INP - INN)."""
    return reference + GAIN * (plus - minus)


def is_live(out, reference, plus, minus):
    return abs(out - ideal_out(reference, plus, minus)) <= LIVE_LIMIT


def value_at(xs, ys, x):
    """Linear interpolation of ys at x; x must lie inside the data."""
    if x < xs[0] or x > xs[-1]:
        raise MeasureError(f"{x:g} lies outside the data ({xs[0]:g} to {xs[-1]:g})")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            span = xs[index] - xs[index - 1]
            if span == 0:
                return ys[index]
            share = (x - xs[index - 1]) / span
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def mean_over(xs, ys, start, stop):
    """Time average of ys from start to stop by the trapezoid rule."""
    if not xs[0] <= start < stop <= xs[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the data")
    points = [(start, value_at(xs, ys, start))]
    points += [(x, y) for x, y in zip(xs, ys) if start < x < stop]
    points.append((stop, value_at(xs, ys, stop)))
    area = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        area += 0.5 * (y0 + y1) * (x1 - x0)
    return area / (stop - start)


def crossing(times, values, level, rising, after=None):
    """First time after 'after' at which values cross level in the given direction, or None."""
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low >= level > high):
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def first_fall(frequencies, magnitudes, level):
    """Frequency of the first fall of magnitudes through level, log-interpolated."""
    for index in range(1, len(frequencies)):
        high, low = magnitudes[index - 1], magnitudes[index]
        if high >= level > low:
            share = (high - level) / (high - low)
            span = math.log(frequencies[index] / frequencies[index - 1])
            return frequencies[index - 1] * math.exp(share * span)
    return None


def phase_degrees(value):
    return math.degrees(cmath.phase(value))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def emit(name, value):
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure(folder); an error prints one Error line and exits non-zero."""
    try:
        measure(run_folder())
    except MeasureError as problem:
        print(f"Error: {problem}")
        sys.exit(1)
