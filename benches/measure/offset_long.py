# ==============================================================================
# offset_long.py    Offset sigma and its upper bound from long runs
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np

from common import MeasureError, sample_figures

MODES       = ("mid", "vdd")
CONFIDENCE  = 0.90
BOUND_LIMIT = 3.2
MIN_SAMPLES = 200
ITERATIONS  = 200
TOLERANCE   = 1e-14


# ------------------------------------------------------------------------------
# Chi-square distribution
# ------------------------------------------------------------------------------

def lower_gamma_regularized(a, x):
    """P(a, x), by its series below a + 1 and by the continued fraction of Q above."""
    if a <= 0 or x < 0:
        raise ValueError("P(a, x) needs a > 0 and x >= 0")
    if x == 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))

    if x < a + 1:
        term = total = 1.0 / a
        for step in range(1, ITERATIONS * 10):
            term *= x / (a + step)
            total += term
            if abs(term) < abs(total) * TOLERANCE:
                return total * scale
        raise ArithmeticError(f"series of P({a}, {x}) did not converge")

    # modified Lentz for Q(a, x)
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for step in range(1, ITERATIONS * 10):
        an = -step * (step - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        change = d * c
        fraction *= change
        if abs(change - 1) < TOLERANCE:
            return 1 - scale * fraction
    raise ArithmeticError(f"continued fraction of Q({a}, {x}) did not converge")


def chi2_cdf(x, dof):
    return lower_gamma_regularized(dof / 2, x / 2)


def chi2_quantile(probability, dof):
    """x with chi2_cdf(x, dof) = probability, by bisection."""
    if not 0 < probability < 1 or dof <= 0:
        raise ValueError("the quantile needs 0 < probability < 1 and dof > 0")
    low, high = 0.0, dof + 10 * math.sqrt(2 * dof) + 50
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_upper_bound(sigma, count, confidence=CONFIDENCE):
    """One-sided upper bound of sigma, sigma sqrt((n - 1) / chi2 quantile at 1 - confidence)."""
    if count < 2:
        raise MeasureError(f"a sigma needs two samples or more, found {count}")
    dof = count - 1
    return sigma * math.sqrt(dof / chi2_quantile(1 - confidence, dof))


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def sample_offsets(folder):
    """vos_mid_mv and vos_vdd_mv of every sample folder of one offset run."""
    names = [f"vos_{mode}_mv" for mode in MODES]
    samples = sample_figures(os.path.join(folder, "spec", "offset"), names)
    return {mode: [figures[f"vos_{mode}_mv"] for _, figures in samples] for mode in MODES}


def figures(values):
    """Count, sigma and its upper bound in mV, per common mode."""
    rows = {}
    for mode in MODES:
        count = len(values[mode])
        sigma = float(np.std(values[mode], ddof=1)) if count > 1 else 0.0
        rows[mode] = (count, sigma, sigma_upper_bound(sigma, count))
    return rows


def worst(table):
    """(corner, mode, bound) of the greatest bound over every corner and mode."""
    return max(((corner, mode, rows[mode][2]) for corner, rows in table.items() for mode in MODES),
               key=lambda entry: entry[2])


def report(runs, min_samples=MIN_SAMPLES, limit=BOUND_LIMIT):
    """Print the figures of each corner's run; return False if the bound or the count is missed."""
    table = {corner: figures(sample_offsets(folder)) for corner, folder in runs}
    print(f"Offset sigma with its one-sided {100 * CONFIDENCE:.0f}% upper bound (chi-square), in mV")
    print(f"{'corner':<9}{'vcm':<6}{'samples':>9}{'sigma':>9}{'bound':>9}")
    short = []
    for corner, rows in table.items():
        for mode in MODES:
            count, sigma, bound = rows[mode]
            print(f"{corner:<9}{mode:<6}{count:>9d}{sigma:>9.3f}{bound:>9.3f}")
            if count < min_samples:
                short.append(f"{corner} {mode}")
    corner, mode, bound = worst(table)
    met = bound < limit and not short
    print(f"greatest bound {bound:.3f} mV ({corner}, {mode}), limit {limit:.1f} mV: {'met' if met else 'missed'}")
    if short:
        print(f"fewer than {min_samples} samples: {', '.join(short)}")
    return met


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Offset sigma and its upper bound from long offset runs")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER", help="a corner and its --out folder")
    parser.add_argument("--min-samples", type=int, default=MIN_SAMPLES)
    options = parser.parse_args(arguments)
    try:
        runs = []
        for entry in options.runs:
            corner, separator, folder = entry.partition("=")
            if not separator or not corner or not folder:
                raise MeasureError(f"'{entry}' is not CORNER=FOLDER")
            runs.append((corner, folder))
        met = report(runs, options.min_samples)
    except MeasureError as problem:
        print(f"Error: {problem}")
        sys.exit(1)
    sys.exit(0 if met else 1)


if __name__ == "__main__":
    main()
