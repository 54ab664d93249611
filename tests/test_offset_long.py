# ==============================================================================
# test_offset_long.py    Known answers for the long offset record
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "benches", "measure")
SCRIPT  = os.path.join(MEASURE, "offset_long.py")
sys.path.insert(0, MEASURE)

import offset_long  # noqa: E402

from common import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Sample folders, in the layout of signoff sim --samples
# ------------------------------------------------------------------------------

def write_run(folder, corner, mid, vdd):
    for number, (value_mid, value_vdd) in enumerate(zip(mid, vdd), start=1):
        sample = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"vos_mid_mv = {value_mid:.6g}\nvos_vdd_mv = {value_vdd:.6g}\n")
    return folder


def spread(sigma, count, seed):
    """count values with a sample sigma of exactly sigma."""
    values = np.random.default_rng(seed).standard_normal(count)
    values = (values - values.mean()) / values.std(ddof=1)
    return list(sigma * values)


# ------------------------------------------------------------------------------
# Chi-square quantile
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("probability, dof, expected", [
    (0.10, 29, 19.768),
    (0.10, 10, 4.865),
    (0.10, 1, 0.01579),
    (0.90, 10, 15.987),
    (0.50, 1, 0.4549),
])
def test_chi2_quantile_table_values(probability, dof, expected):
    assert offset_long.chi2_quantile(probability, dof) == pytest.approx(expected, abs=1e-3)


def test_chi2_quantile_of_two_degrees_is_exponential():
    assert offset_long.chi2_quantile(0.10, 2) == pytest.approx(-2 * math.log(0.9), rel=1e-9)


def test_chi2_cdf_inverts_quantile_at_199():
    x = offset_long.chi2_quantile(0.10, 199)
    assert offset_long.chi2_cdf(x, 199) == pytest.approx(0.10, abs=1e-9)
    assert 170 < x < 178


def test_chi2_quantile_rejects_bad_arguments():
    with pytest.raises(ValueError):
        offset_long.chi2_quantile(1.0, 10)
    with pytest.raises(ValueError):
        offset_long.chi2_quantile(0.1, 0)


# ------------------------------------------------------------------------------
# Upper bound
# ------------------------------------------------------------------------------

def test_upper_bound_of_30_samples():
    assert offset_long.sigma_upper_bound(2.0, 30) == pytest.approx(2.0 * math.sqrt(29 / 19.768), rel=1e-4)


def test_upper_bound_shrinks_with_samples():
    assert offset_long.sigma_upper_bound(1.0, 200) < offset_long.sigma_upper_bound(1.0, 30)
    assert offset_long.sigma_upper_bound(1.0, 200) == pytest.approx(1.0697, abs=1e-3)


def test_upper_bound_needs_two_samples():
    with pytest.raises(MeasureError):
        offset_long.sigma_upper_bound(1.0, 1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_figures_from_samples(tmp_path):
    folder = write_run(tmp_path / "tt", "tt", spread(1.5, 40, 1), spread(2.5, 40, 2))
    rows = offset_long.figures(offset_long.sample_offsets(str(folder)))
    assert rows["mid"][:2] == (40, pytest.approx(1.5, rel=1e-4))
    assert rows["vdd"][:2] == (40, pytest.approx(2.5, rel=1e-4))
    assert rows["vdd"][2] > rows["vdd"][1]


@pytest.mark.parametrize("first, second", [((1.0, 2.0), (1.2, 2.4)), ((1.2, 2.4), (1.0, 2.0))])
def test_worst_bound_in_either_order(tmp_path, first, second):
    tt = write_run(tmp_path / "tt", "tt", spread(first[0], 30, 3), spread(first[1], 30, 4))
    ff = write_run(tmp_path / "ff_hot", "ff_hot", spread(second[0], 30, 5), spread(second[1], 30, 6))
    table = {"tt": offset_long.figures(offset_long.sample_offsets(str(tt))),
             "ff_hot": offset_long.figures(offset_long.sample_offsets(str(ff)))}
    corner, mode, bound = offset_long.worst(table)
    expected = "ff_hot" if second[1] > first[1] else "tt"
    assert (corner, mode) == (expected, "vdd")
    assert bound == pytest.approx(max(first[1], second[1]) * math.sqrt(29 / 19.768), rel=1e-3)


@pytest.mark.parametrize("mid, vdd", [(2.5, 1.0), (1.0, 2.5)])
def test_worst_mode_in_either_order(tmp_path, mid, vdd):
    folder = write_run(tmp_path / "tt", "tt", spread(mid, 30, 7), spread(vdd, 30, 8))
    table = {"tt": offset_long.figures(offset_long.sample_offsets(str(folder)))}
    assert offset_long.worst(table)[1] == ("mid" if mid > vdd else "vdd")


def test_report_meets_and_misses_the_bound(tmp_path):
    low = write_run(tmp_path / "low", "tt", spread(2.0, 30, 9), spread(2.0, 30, 10))
    high = write_run(tmp_path / "high", "tt", spread(2.0, 30, 11), spread(2.9, 30, 12))
    assert offset_long.report([("tt", str(low))], min_samples=30)
    assert not offset_long.report([("tt", str(high))], min_samples=30)


def test_report_misses_a_short_run(tmp_path):
    folder = write_run(tmp_path / "tt", "tt", spread(1.0, 30, 13), spread(1.0, 30, 14))
    assert not offset_long.report([("tt", str(folder))])


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        offset_long.sample_offsets(str(tmp_path / "none"))


def test_missing_post_log_fails(tmp_path):
    folder = write_run(tmp_path / "tt", "tt", [1.0, 2.0], [1.0, 2.0])
    os.remove(folder / "spec" / "offset" / "tt_sample_2" / "post.log")
    with pytest.raises(MeasureError):
        offset_long.sample_offsets(str(folder))


@pytest.mark.parametrize("text", ["vos_mid_mv = 1.0\n", "vos_mid_mv = 1.0\nvos_vdd_mv = 1.x3\n",
                                  "vos_mid_mv = nan\nvos_vdd_mv = 1.0\n", ""])
def test_garbled_post_log_fails(tmp_path, text):
    folder = write_run(tmp_path / "tt", "tt", [1.0, 2.0], [1.0, 2.0])
    (folder / "spec" / "offset" / "tt_sample_1" / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        offset_long.sample_offsets(str(folder))


def test_command_fails_on_missing_run_and_bad_argument(tmp_path):
    for arguments in ([f"tt={tmp_path / 'none'}"], [str(tmp_path)]):
        result = subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True, text=True)
        assert result.returncode != 0
        assert "Error:" in result.stdout


def test_command_passes_a_met_run(tmp_path):
    folder = write_run(tmp_path / "tt", "tt", spread(1.0, 30, 15), spread(1.0, 30, 16))
    result = subprocess.run([sys.executable, SCRIPT, f"tt={folder}", "--min-samples", "30"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "met" in result.stdout
