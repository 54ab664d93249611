# ==============================================================================
# test_noise.py    Known answers for the noise and resistor noise scripts
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

from test_measure import CASES, MEASURE, log_frequencies, write_table

import common          # noqa: E402
import noise           # noqa: E402
import resistor_noise  # noqa: E402

from common import MeasureError  # noqa: E402

PINS = ("v(out_mid)", "v(xch_mid.ref)", "v(xch_mid.inp)", "v(xch_mid.inn)")


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def noise_folder(folder, density, corner=200e3, out_start=1.5, out_op=1.5, per_decade=100):
    """A one-pole channel of gain 20 whose input-referred density is density(f), in V/sqrt(Hz)."""
    frequencies = log_frequencies(10.0, 100e6, per_decade)
    gain = [20 / (1 + 1j * f / corner) for f in frequencies]

    # 1 A of load current across 10 mOhm, split about the shunt's centre
    plus, minus = [0.005 + 0j] * len(frequencies), [-0.005 + 0j] * len(frequencies)
    write_table(folder / "noise_ac.dat", ("frequency", frequencies),
                [("v(out_mid)", [0.01 * value for value in gain]), ("v(xch_mid.inp)", plus),
                 ("v(xch_mid.inn)", minus)])
    write_table(folder / "noise_spectrum.dat", ("frequency", frequencies),
                [("onoise_spectrum", [density(f) * abs(g) for f, g in zip(frequencies, gain)]),
                 ("inoise_spectrum", [density(f) / 0.01 for f in frequencies])])
    write_table(folder / "noise_start.dat", ("time", [0.0, 40e-6]),
                list(zip(PINS, ([0.2, out_start], [1.5, 1.5], [1.65, 1.65], [1.65, 1.65]))))
    write_table(folder / "noise_op.dat", ("out_mid", [out_op]),
                list(zip(PINS, ([out_op], [1.5], [1.65], [1.65]))))
    return folder


def noise_figures(folder):
    names = ("noise_start.dat", "noise_op.dat", "noise_ac.dat", "noise_spectrum.dat")
    return dict(noise.figures(*(common.read_table(str(folder / name)) for name in names)))


def test_flat_density_integrates_over_the_band():
    frequencies = log_frequencies(10.0, 1e6, 20)
    rms = noise.band_rms(frequencies, [100e-9] * len(frequencies), 10.0, 1e6)
    assert rms == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-9)


def test_band_inside_the_data_interpolates_its_edges():
    frequencies = log_frequencies(10.0, 1e6, 20)
    rms = noise.band_rms(frequencies, [100e-9] * len(frequencies), 37.0, 2.5e5)
    assert rms == pytest.approx(100e-9 * math.sqrt(2.5e5 - 37), rel=1e-9)


def test_band_outside_the_data_fails():
    frequencies = log_frequencies(10.0, 1e6, 20)
    with pytest.raises(MeasureError, match="outside the data"):
        noise.band_rms(frequencies, [1e-9] * len(frequencies), 1.0, 1e6)


def test_flat_channel_figures(tmp_path):
    figures = noise_figures(noise_folder(tmp_path, lambda f: 100e-9))
    assert figures["bw_khz"] == pytest.approx(200, rel=1e-3)
    assert figures["noise_in_1k_nv"] == pytest.approx(100, rel=1e-6)
    assert figures["noise_in_10k_nv"] == pytest.approx(100, rel=1e-6)
    assert figures["noise_out_1k_nv"] == pytest.approx(2000, rel=1e-3)

    # input band ends at the bandwidth; the output band runs to 100 MHz
    assert figures["noise_in_rms_uv"] == pytest.approx(0.1 * math.sqrt(200e3 - 10), rel=1e-3)
    corner = 200e3
    passed = corner * (math.atan(100e6 / corner) - math.atan(10 / corner))
    assert figures["noise_out_rms_uv"] == pytest.approx(2.0 * math.sqrt(passed), rel=1e-3)


def test_doubled_density_reads_double(tmp_path):
    figures = noise_figures(noise_folder(tmp_path, lambda f: 100e-9 * math.sqrt(1 + 1e3 / f)))
    doubled = noise_figures(noise_folder(tmp_path, lambda f: 200e-9 * math.sqrt(1 + 1e3 / f)))
    assert figures["noise_in_1k_nv"] == pytest.approx(100 * math.sqrt(2), rel=1e-6)
    for name in ("noise_in_1k_nv", "noise_in_10k_nv", "noise_out_1k_nv", "noise_in_rms_uv", "noise_out_rms_uv"):
        assert doubled[name] == pytest.approx(2 * figures[name], rel=1e-6)


def test_bandwidth_follows_the_response(tmp_path):
    figures = noise_figures(noise_folder(tmp_path, lambda f: 100e-9, corner=50e3))
    assert figures["bw_khz"] == pytest.approx(50, rel=1e-3)
    assert figures["noise_in_rms_uv"] == pytest.approx(0.1 * math.sqrt(50e3 - 10), rel=1e-3)


@pytest.mark.parametrize("start, operating, problem", [(1.56, 1.5, "start-up transient"),
                                                       (1.5, 0.02, "operating point")])
def test_dead_channel_fails(tmp_path, start, operating, problem):
    folder = noise_folder(tmp_path, lambda f: 100e-9, out_start=start, out_op=operating)
    with pytest.raises(MeasureError, match=problem):
        noise_figures(folder)


def test_wrong_gain_fails(tmp_path):
    folder = noise_folder(tmp_path, lambda f: 100e-9)
    table = common.read_table(str(folder / "noise_ac.dat"))
    table["v(out_mid)"] = [0.5 * value for value in table["v(out_mid)"]]
    names = ("noise_start.dat", "noise_op.dat", "noise_spectrum.dat")
    start, operating, spectrum = (common.read_table(str(folder / name)) for name in names)
    with pytest.raises(MeasureError, match="gain at 1 kHz"):
        noise.figures(start, operating, table, spectrum)


def test_missing_spectrum_column_fails(tmp_path):
    folder = noise_folder(tmp_path, lambda f: 100e-9)
    frequencies = common.read_table(str(folder / "noise_ac.dat"))["frequency"]
    write_table(folder / "noise_spectrum.dat", ("frequency", frequencies),
                [("onoise_spectrum", [1e-6] * len(frequencies))])
    with pytest.raises(MeasureError, match="inoise_spectrum missing"):
        noise_figures(folder)


def test_non_finite_spectrum_fails(tmp_path):
    folder = noise_folder(tmp_path, lambda f: 100e-9 if f < 1e5 else float("inf"))
    with pytest.raises(MeasureError, match="non-finite"):
        noise_figures(folder)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasureError, match="unreadable number"):
        common.read_table(os.path.join(CASES, "noise_spectrum_garbled.dat"))


def test_noise_script_without_data_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(MEASURE, "noise.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0 and result.stdout.startswith("Error: missing data file")


# ------------------------------------------------------------------------------
# resistor_noise
# ------------------------------------------------------------------------------

def resistor_table(tmp_path, rsil_density, rppd_density, celsius=27.0):
    columns = [("v(temperature)", [celsius]),
               ("v(rsil_node)", [5e-3]), ("i(vmeter_rsil)", [1e-6]), ("rsil_density_nv", [rsil_density]),
               ("v(rppd_node)", [12e-3]), ("i(vmeter_rppd)", [1e-6]), ("rppd_density_nv", [rppd_density])]
    return common.read_table(str(write_table(tmp_path / "resistor_noise.dat", ("rsil_node", [5e-3]), columns)))


def test_thermal_density_of_one_kilohm():
    assert resistor_noise.thermal_nv(1e3, 27.0) == pytest.approx(4.0716, rel=1e-4)


def test_resistor_ratios(tmp_path):
    rsil, rppd = resistor_noise.thermal_nv(5e3, 27.0), resistor_noise.thermal_nv(12e3, 27.0)
    figures = dict(resistor_noise.figures(resistor_table(tmp_path, rsil, 2 * rppd)))
    assert figures["rsil_noise_ratio"] == pytest.approx(1.0)
    assert figures["rppd_noise_ratio"] == pytest.approx(2.0)
    assert figures["rppd_4ktr_nv"] == pytest.approx(rppd)


def test_noiseless_resistor_reads_zero(tmp_path):
    figures = dict(resistor_noise.figures(resistor_table(tmp_path, 0.0, 14.0)))
    assert figures["rsil_noise_ratio"] == 0


def test_hot_resistor_expects_more_noise(tmp_path):
    figures = dict(resistor_noise.figures(resistor_table(tmp_path, 9.1, 14.0, celsius=85.0)))
    assert figures["rsil_4ktr_nv"] == pytest.approx(resistor_noise.thermal_nv(5e3, 85.0))


def test_resistor_without_current_fails(tmp_path):
    table = resistor_table(tmp_path, 9.1, 14.0)
    table["i(vmeter_rppd)"] = [0.0]
    with pytest.raises(MeasureError, match="no resistance"):
        resistor_noise.figures(table)


def test_missing_resistor_column_fails():
    table = common.read_table(os.path.join(CASES, "resistor_noise_no_rppd.dat"))
    with pytest.raises(MeasureError, match="v\\(rppd_node\\) missing"):
        resistor_noise.figures(table)
