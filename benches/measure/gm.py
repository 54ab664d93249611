# ==============================================================================
# gm.py    Effective input gm against common mode
# ==============================================================================

import math
import os

from common import MeasureError, emit, main

GM_FLOOR = 1e-6


def read_rows(path):
    """Rows of place, vcm_amp, gm and the bias reference current Ib."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["place", "vcm_amp", "gm", "ib"]:
        raise MeasureError(f"{path} has no header")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4 or fields[0] not in ("mid", "sweep"):
            raise MeasureError(f"{path} line {number}: unreadable row")
        try:
            rows.append((fields[0],) + tuple(float(field) for field in fields[1:]))
        except ValueError:
            raise MeasureError(f"{path} line {number}: unreadable number")
    return rows


def gm_over_id(gm, current):
    if current <= 0:
        raise MeasureError("the bias reference carries no current")
    return abs(gm / current)


def figures(rows):
    middle = [row for row in rows if row[0] == "mid"]
    sweep = [row for row in rows if row[0] == "sweep"]
    if len(middle) != 1 or len(sweep) < 2:
        raise MeasureError("need one mid-rail row and a sweep")
    for row in rows:
        if not all(math.isfinite(value) for value in row[1:]):
            raise MeasureError(f"{row[0]} row at {row[1]} V holds a non-finite value")
    _, _, gm_mid, _ = middle[0]
    # A dead bias leaves the core without tail current and gm near zero.
    if gm_mid < GM_FLOOR:
        raise MeasureError(f"gm at mid-rail is {1e6 * gm_mid:.3f} uS, the input stage is not biased")
    deviation = max(100 * abs(gm / gm_mid - 1) for _, _, gm, _ in sweep)

    # The p pair conducts alone at the lowest common mode, the n pair at the
    # highest, where each n device carries half of the 4Ib tail.
    bottom = min(sweep, key=lambda row: row[1])
    top = max(sweep, key=lambda row: row[1])
    least = min(sweep, key=lambda row: row[2])
    greatest = max(sweep, key=lambda row: row[2])
    return [("dev_pct", deviation),
            ("gm_mid_us", 1e6 * gm_mid),
            ("gm_p_alone_us", 1e6 * bottom[2]),
            ("gm_n_alone_us", 1e6 * top[2]),
            ("gm_min_us", 1e6 * least[2]),
            ("vcm_gm_min_v", least[1]),
            ("gm_max_us", 1e6 * greatest[2]),
            ("vcm_gm_max_v", greatest[1]),
            ("gmid_n_vdd_per_v", gm_over_id(top[2], 2 * top[3]))]


def measure(folder):
    for name, value in figures(read_rows(os.path.join(folder, "gm.dat"))):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
