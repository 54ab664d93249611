# ==============================================================================
# test_rejection.py    Known answers for common-mode step and rejection
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "benches", "measure")
CASES   = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, MEASURE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import cmstep          # noqa: E402
import common          # noqa: E402
import records         # noqa: E402
import reject          # noqa: E402
import reject_sweep    # noqa: E402
import stirail_model   # noqa: E402

from common import MeasureError          # noqa: E402
from records import RecordError          # noqa: E402
from stirail_model import ModelError     # noqa: E402
from test_measure import write_table     # noqa: E402

VDD   = 3.3
REF   = 1.5
SENSE = 0.04
RISE  = 25.05e-6
FALL  = 45.05e-6


# ------------------------------------------------------------------------------
# Common-mode step
# ------------------------------------------------------------------------------

def bus_level(time):
    """0 V, up to VDD from 25 to 25.1 us, down again from 45 to 45.1 us."""
    if time < 25e-6:
        return 0.0
    if time < 25.1e-6:
        return VDD * (time - 25e-6) / 0.1e-6
    if time < 45e-6:
        return VDD
    if time < 45.1e-6:
        return VDD * (45.1e-6 - time) / 0.1e-6
    return 0.0


def decay(start, amplitude, tau):
    return lambda time: amplitude * math.exp(-(time - start) / tau) if time >= start else 0.0


def pulse(start, stop, amplitude):
    return lambda time: amplitude if start <= time < stop else 0.0


def step_table(path, terms=(), shift=0.0, out=None):
    """The cmstep bench's columns: OUT at REF + 20 x 40 mV plus the terms.

    shift moves OUT after the rising step until the falling one, so that the
    rise's final value differs from OUT before it. out replaces OUT whole.
    """
    times = [index * 10e-9 for index in range(6501)]
    bus = [bus_level(time) for time in times]
    level = REF + 20 * SENSE
    if out is None:
        out = [level + (shift if RISE <= time < FALL else 0.0) + sum(term(time) for term in terms)
               for time in times]
    columns = [("v(bus)", bus), ("v(out_step)", out), ("v(xch_step.ref)", [REF] * len(times)),
               ("v(xch_step.inp)", [value + SENSE / 2 for value in bus]),
               ("v(xch_step.inn)", [value - SENSE / 2 for value in bus])]
    return write_table(path, ("time", times), columns)


def step_figures(tmp_path, **options):
    return dict(cmstep.figures(common.read_table(str(step_table(tmp_path / "cmstep.dat", **options)))))


def test_step_deviation_and_recovery_each_direction(tmp_path):
    # 150 mV decaying with 0.5 us reaches 24 mV after 0.5 ln(150/24) = 0.916 us,
    # and -90 mV with 1 us after ln(90/24) = 1.322 us.
    figures = step_figures(tmp_path, terms=(decay(RISE, 0.150, 0.5e-6), decay(FALL, -0.090, 1e-6)), shift=0.002)
    assert figures["rise_deviation_mv"] == pytest.approx(150, abs=0.5)
    assert figures["rise_recovery_us"] == pytest.approx(0.5 * math.log(150 / 24), abs=0.02)
    assert figures["fall_deviation_mv"] == pytest.approx(90, abs=0.5)
    assert figures["fall_recovery_us"] == pytest.approx(math.log(90 / 24), abs=0.02)


def test_step_final_value_is_the_level_end(tmp_path):
    # OUT moves 30 mV for the high level: 30 mV off before the edge, so the
    # rise reads 30 mV and recovers at once, and the fall does the same.
    figures = step_figures(tmp_path, shift=0.030)
    assert figures["rise_deviation_mv"] == pytest.approx(30, abs=0.1)
    assert figures["fall_deviation_mv"] == pytest.approx(30, abs=0.1)
    assert figures["rise_recovery_us"] == pytest.approx(0, abs=0.02)
    assert figures["fall_recovery_us"] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.050, -0.120), (-0.050, 0.120), (0.120, -0.050), (-0.120, 0.050)])
def test_step_deviation_is_the_larger_of_either_sign(tmp_path, first, second):
    terms = (pulse(RISE, RISE + 0.45e-6, first), pulse(RISE + 0.45e-6, RISE + 0.95e-6, second))
    figures = step_figures(tmp_path, terms=terms)
    assert figures["rise_deviation_mv"] == pytest.approx(120, abs=0.1)
    assert figures["rise_recovery_us"] == pytest.approx(0.95, abs=0.02)
    assert figures["fall_deviation_mv"] == pytest.approx(0, abs=0.1)


def test_step_recovery_takes_the_last_exit(tmp_path):
    terms = (decay(FALL, -0.2, 0.2e-6), pulse(FALL + 2e-6, FALL + 2.5e-6, 0.030))
    figures = step_figures(tmp_path, terms=terms)
    assert figures["fall_recovery_us"] == pytest.approx(2.5, abs=0.02)
    assert figures["rise_recovery_us"] == pytest.approx(0, abs=0.02)


def test_step_dead_channel_reads_the_whole_window(tmp_path):
    figures = step_figures(tmp_path, out=[0.3] * 6501)
    assert figures["rise_recovery_us"] == pytest.approx(1e6 * (FALL - cmstep.GUARD - RISE), abs=0.01)
    assert figures["fall_recovery_us"] == pytest.approx(65 - 45.05, abs=0.01)
    assert figures["rise_deviation_mv"] == cmstep.DEAD_DEVIATION_MV
    assert figures["fall_deviation_mv"] == cmstep.DEAD_DEVIATION_MV


def test_step_channel_stuck_after_the_rise_fails_both(tmp_path):
    level = REF + 20 * SENSE
    out = [level if index * 10e-9 < RISE else 2.9 for index in range(6501)]
    figures = step_figures(tmp_path, out=out)
    assert figures["rise_recovery_us"] > 19 and figures["fall_recovery_us"] > 19


def test_step_channel_off_by_more_than_48_mv_is_dead(tmp_path):
    figures = step_figures(tmp_path, terms=(lambda time: 0.049,))
    assert figures["rise_recovery_us"] > 19
    figures = step_figures(tmp_path, terms=(lambda time: 0.047,))
    assert figures["rise_recovery_us"] == pytest.approx(0, abs=0.02)


def test_step_bus_that_never_falls_fails(tmp_path):
    path = step_table(tmp_path / "cmstep.dat")
    table = common.read_table(str(path))
    table["v(bus)"] = [VDD if time >= 25e-6 else 0.0 for time in table["time"]]
    with pytest.raises(MeasureError, match="never steps back down"):
        cmstep.figures(table)


def test_step_missing_bus_fails(tmp_path):
    table = common.read_table(str(step_table(tmp_path / "cmstep.dat")))
    del table["v(bus)"]
    with pytest.raises(MeasureError, match="v\\(bus\\)"):
        cmstep.figures(table)


def test_step_garbled_table_fails():
    with pytest.raises(MeasureError, match="unreadable number"):
        common.read_table(os.path.join(CASES, "cmstep_garbled.dat"))


def test_step_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(MEASURE, "cmstep.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0 and result.stdout.startswith("Error: missing data file")


# ------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------

FREQUENCIES = [1e3, 1e4, 1e5]

# dOUT/dV at 1 kHz; at 100 kHz each is 100 times larger
RESPONSES = {"cm_c0": 2e-4, "cm_mid": 4e-4, "cm_vdd": -4e-4 + 3e-4j,
             "ps_c0": 2e-3, "ps_mid": 1e-3, "ps_vdd": 4e-3}


def reject_tables(tmp_path, responses=RESPONSES, unstarted=(), off_step=(), frequencies=FREQUENCIES,
                  railed=None):
    """The reject bench's tables.

    The cm copies' load steps vsense from 0 to 40 mV after 29.9 us. Unstarted
    copies end 60 mV above REF + 20 vsense, and off_step ones pass the step
    at -0.5 through the network. railed maps copies to how far OUT at the AC
    operating point lies from the started level before the step.
    """
    railed = railed or {}
    columns = [(f"v(out_{copy})", [complex(value) * (f / 1e3 if f > 1e3 else 1) for f in frequencies])
               for copy, value in responses.items()]
    times = [0.0, 29.9e-6, 40e-6]
    start = []
    for copy in responses:
        sense = [0.0, 0.0, SENSE] if copy.startswith("cm_") else [0.0, 0.0, 0.0]
        gain = -0.5 if copy in off_step else 20.0
        error = 0.06 if copy in unstarted else 0.0
        start += [(f"v(out_{copy})", [REF + error + gain * value for value in sense]),
                  (f"v(xch_{copy}.ref)", [REF] * 3),
                  (f"v(xch_{copy}.inp)", [1.0 + value / 2 for value in sense]),
                  (f"v(xch_{copy}.inn)", [1.0 - value / 2 for value in sense])]
    point = [(f"v(out_{copy})", [REF + (0.06 if copy in unstarted else 0.0) + railed.get(copy, 0.0)])
             for copy in responses]
    write_table(tmp_path / "reject.dat", ("frequency", frequencies), columns)
    write_table(tmp_path / "reject_start.dat", ("time", times), start)
    write_table(tmp_path / "reject_op.dat", ("out_cm_c0", point[0][1]), point)
    return tmp_path


def read_reject(folder):
    return [common.read_table(str(folder / name)) for name in ("reject.dat", "reject_start.dat", "reject_op.dat")]


def reject_figures(tmp_path, **options):
    lines = reject.figures(*read_reject(reject_tables(tmp_path, **options)))
    assert len(lines) == 18
    return dict(lines)


def test_rejection_known_answers(tmp_path):
    figures = reject_figures(tmp_path)
    assert figures["opamp_cmrr_cm0_1k_db"] == pytest.approx(100.0, abs=1e-6)
    assert figures["opamp_cmrr_mid_1k_db"] == pytest.approx(100.0 - 20 * math.log10(2), abs=1e-6)
    assert figures["opamp_cmrr_vdd_1k_db"] == pytest.approx(20 * math.log10(20 / 5e-4), abs=1e-6)
    assert figures["opamp_cmrr_cm0_100k_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["psrr_cm0_1k_db"] == pytest.approx(80.0, abs=1e-6)
    assert figures["psrr_mid_1k_db"] == pytest.approx(86.0206, abs=1e-4)
    assert figures["psrr_vdd_1k_db"] == pytest.approx(73.9794, abs=1e-4)
    assert figures["psrr_vdd_100k_db"] == pytest.approx(33.9794, abs=1e-4)


def test_rejection_signed_error(tmp_path):
    figures = reject_figures(tmp_path)
    assert figures["cm_error_cm0_1k_ppm"] == pytest.approx(10.0)
    assert figures["cm_error_mid_1k_ppm"] == pytest.approx(20.0)
    assert figures["cm_error_vdd_1k_ppm"] == pytest.approx(-20.0)


def test_rejection_dead_copy_reads_zero(tmp_path):
    figures = reject_figures(tmp_path, unstarted=("cm_mid", "ps_vdd"), off_step=("cm_mid",))
    assert figures["opamp_cmrr_mid_1k_db"] == 0 and figures["opamp_cmrr_mid_100k_db"] == 0
    assert figures["cm_error_mid_1k_ppm"] == reject.DEAD_ERROR_PPM
    assert figures["psrr_vdd_1k_db"] == 0 and figures["psrr_vdd_100k_db"] == 0
    assert figures["opamp_cmrr_cm0_1k_db"] == pytest.approx(100.0, abs=1e-6)
    assert figures["cm_error_vdd_1k_ppm"] == pytest.approx(-20.0)
    assert figures["psrr_mid_1k_db"] == pytest.approx(86.0206, abs=1e-4)


def test_rejection_offset_copy_keeps_its_signed_error(tmp_path):
    # OUT 60 mV off with the bias running: an offset under mismatch
    figures = reject_figures(tmp_path, unstarted=("cm_c0",))
    assert figures["opamp_cmrr_cm0_1k_db"] == 0
    assert figures["cm_error_cm0_1k_ppm"] == pytest.approx(10.0)


def test_rejection_copy_off_the_step_has_no_signed_error(tmp_path):
    figures = reject_figures(tmp_path, off_step=("cm_vdd",))
    assert figures["cm_error_vdd_1k_ppm"] == reject.DEAD_ERROR_PPM
    assert figures["cm_error_mid_1k_ppm"] == pytest.approx(20.0)


@pytest.mark.parametrize("gain, tracks", [(19.7, True), (20.3, True), (19.5, False), (20.5, False)])
def test_rejection_step_gain_band(tmp_path, gain, tracks):
    folder = reject_tables(tmp_path)
    start = common.read_table(str(folder / "reject_start.dat"))
    start["v(out_cm_mid)"][-1] = REF + gain * SENSE
    assert reject.tracking(start, "cm_mid") is tracks


def test_rejection_without_the_load_step_fails(tmp_path):
    folder = reject_tables(tmp_path)
    start = common.read_table(str(folder / "reject_start.dat"))
    start["v(xch_cm_c0.inp)"][-1] = start["v(xch_cm_c0.inn)"][-1]
    with pytest.raises(MeasureError, match="load step"):
        reject.tracking(start, "cm_c0")


def test_rejection_without_the_frequency_fails(tmp_path):
    with pytest.raises(MeasureError, match="no AC point at 100000"):
        reject_figures(tmp_path, frequencies=[1e3, 1e4, 5e4])


def test_rejection_of_a_zero_response_fails(tmp_path):
    with pytest.raises(MeasureError, match="not connected"):
        reject_figures(tmp_path, responses=dict(RESPONSES, ps_mid=0.0))


def test_rejection_missing_start_column_fails(tmp_path):
    table, start, point = read_reject(reject_tables(tmp_path))
    del start["v(xch_ps_c0.inn)"]
    with pytest.raises(MeasureError, match="xch_ps_c0.inn"):
        reject.figures(table, start, point)


def test_rejection_railed_operating_point_reads_zero(tmp_path):
    # OUT at the AC operating point 1.5 V above the started level, as under
    # mismatch when the operating point finds a railed output
    figures = reject_figures(tmp_path, railed={"cm_mid": 1.5, "ps_c0": -1.2})
    assert figures["opamp_cmrr_mid_1k_db"] == 0 and figures["opamp_cmrr_mid_100k_db"] == 0
    assert figures["cm_error_mid_1k_ppm"] == reject.DEAD_ERROR_PPM
    assert figures["psrr_cm0_1k_db"] == 0
    assert figures["operating_shift_mid_mv"] == pytest.approx(1500.0)
    assert figures["operating_shift_cm0_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["opamp_cmrr_cm0_1k_db"] == pytest.approx(100.0, abs=1e-6)
    assert figures["psrr_mid_1k_db"] == pytest.approx(86.0206, abs=1e-4)


@pytest.mark.parametrize("distance, same", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_rejection_operating_band(tmp_path, distance, same):
    table, start, point = read_reject(reject_tables(tmp_path, railed={"ps_vdd": distance}))
    assert reject.operating(start, point, "ps_vdd") is same


def test_rejection_missing_operating_point_column_fails(tmp_path):
    table, start, point = read_reject(reject_tables(tmp_path))
    del point["v(out_cm_vdd)"]
    with pytest.raises(MeasureError, match="out_cm_vdd"):
        reject.figures(table, start, point)


def test_rejection_garbled_table_fails():
    with pytest.raises(MeasureError, match="2 fields, header has 3"):
        common.read_table(os.path.join(CASES, "reject_short_row.dat"))


def test_rejection_missing_file_fails(tmp_path):
    folder = reject_tables(tmp_path)
    os.remove(folder / "reject_start.dat")
    result = subprocess.run([sys.executable, os.path.join(MEASURE, "reject.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert result.returncode != 0 and result.stdout.startswith("Error: missing data file")


# ------------------------------------------------------------------------------
# Channel CMRR from ratio mismatch
# ------------------------------------------------------------------------------

def test_channel_cmrr_known_answer():
    assert stirail_model.channel_cmrr_db(1e-3) == pytest.approx(20 * math.log10(21000))
    assert stirail_model.channel_cmrr_db(-1e-3) == pytest.approx(86.4444, abs=1e-4)
    assert stirail_model.channel_cmrr_db(2e-3) == pytest.approx(86.4444 - 6.0206, abs=1e-4)


def test_channel_cmrr_matches_the_network():
    # R2/R1 0.1% above R4/R3 = 20: the common-mode gain is -0.02/21
    gain = stirail_model.common_mode_gain(20.02, 20.0)
    assert gain == pytest.approx(-0.02 / 21)
    delta = stirail_model.ratio_error(20.02, 20.0)
    assert delta == pytest.approx(1e-3)
    assert 20 * math.log10(20 / abs(gain)) == pytest.approx(stirail_model.channel_cmrr_db(delta), abs=1e-6)


def test_channel_cmrr_at_typical_and_three_sigma():
    sigma = 0.00195
    assert stirail_model.channel_cmrr_at_sigma(sigma, stirail_model.MEDIAN_NORMAL) == pytest.approx(84.06, abs=0.01)
    assert stirail_model.channel_cmrr_at_sigma(sigma, 3) == pytest.approx(71.10, abs=0.01)


def test_channel_cmrr_without_error_fails():
    with pytest.raises(ModelError):
        stirail_model.channel_cmrr_db(0.0)


# ------------------------------------------------------------------------------
# Mismatch record
# ------------------------------------------------------------------------------

def reject_samples(folder, count=3, dead=None, broken=None, railed=None):
    for sample in range(1, count + 1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        text = ""
        for index, mode in enumerate(records.REJECT_MODES):
            error = 1e6 if (sample, mode) in (dead, railed) else 10.0 * sample * (-1) ** index
            shift = 1500.0 if (sample, mode) == railed else 0.2
            text += f"opamp_cmrr_{mode}_1k_db = 0\n"
            if (sample, mode) != broken:
                text += f"cm_error_{mode}_1k_ppm = {error:.6g}\n"
                text += f"operating_shift_{mode}_mv = {shift:.6g}\n"
        (run / "post.log").write_text(text)
    return folder


def test_record_reads_signed_errors_in_sample_order(tmp_path):
    values, left_out = records.transistor_cm_errors(str(reject_samples(tmp_path, count=11)))
    assert values["cm0"][:3] == pytest.approx([10.0, 20.0, 30.0])
    assert values["mid"][10] == pytest.approx(-110.0)
    assert left_out == {mode: [] for mode in records.REJECT_MODES}


def test_record_leaves_out_a_railed_operating_point(tmp_path):
    values, left_out = records.transistor_cm_errors(str(reject_samples(tmp_path, count=4, railed=(3, "mid"))))
    assert left_out["mid"] == ["tt_sample_3"] and left_out["cm0"] == []
    assert values["mid"] == pytest.approx([-10.0, -20.0, -40.0])
    assert len(values["cm0"]) == 4


def test_record_with_a_dead_copy_fails(tmp_path):
    with pytest.raises(RecordError, match="copy vdd never started"):
        records.transistor_cm_errors(str(reject_samples(tmp_path, dead=(2, "vdd"))))


def test_record_without_a_figure_fails(tmp_path):
    with pytest.raises(RecordError, match="cm_error_mid_1k_ppm"):
        records.transistor_cm_errors(str(reject_samples(tmp_path, broken=(3, "mid"))))


def test_record_without_samples_fails(tmp_path):
    with pytest.raises(RecordError, match="no mismatch samples"):
        records.transistor_cm_errors(str(tmp_path))


def test_error_to_cmrr():
    assert records.error_cmrr_db(100.0) == pytest.approx(80.0)
    assert records.error_cmrr_db(-200.0) == pytest.approx(80.0 - 6.0206, abs=1e-4)
    assert np.isclose(records.error_cmrr_db(1e6 / 21000), stirail_model.channel_cmrr_db(1e-3))
    with pytest.raises(RecordError):
        records.error_cmrr_db(0.0)


# ------------------------------------------------------------------------------
# Rejection against frequency
# ------------------------------------------------------------------------------

# 10 Hz to 10 MHz, ten points a decade
SWEEP = [10 * 10 ** (index / 10) for index in range(61)]


def sweep_tables(tmp_path, frequencies=SWEEP, **options):
    """reject_tables under the sweep deck's file names."""
    folder = reject_tables(tmp_path, frequencies=frequencies, **options)
    for old, new in zip(("reject.dat", "reject_start.dat", "reject_op.dat"), reject_sweep.FILES):
        os.rename(folder / old, folder / new)
    return folder


def sweep_figures(tmp_path, **options):
    lines = reject_sweep.figures(*reject_sweep.read(str(sweep_tables(tmp_path, **options))))
    assert len(lines) == 30
    return dict(lines)


def test_sweep_known_answers(tmp_path):
    # flat to 1 kHz, then rising 20 dB a decade
    figures = sweep_figures(tmp_path)
    assert figures["opamp_cmrr_cm0_10_db"] == pytest.approx(100.0, abs=1e-4)
    assert figures["opamp_cmrr_cm0_1meg_db"] == pytest.approx(40.0, abs=1e-4)
    assert figures["opamp_cmrr_mid_10meg_db"] == pytest.approx(20 * math.log10(20 / 4.0), abs=1e-4)
    assert figures["opamp_cmrr_vdd_100k_db"] == pytest.approx(20 * math.log10(20 / 5e-2), abs=1e-4)
    assert figures["psrr_mid_10_db"] == pytest.approx(86.0206, abs=1e-4)
    assert figures["psrr_vdd_1meg_db"] == pytest.approx(13.9794, abs=1e-4)
    assert figures["psrr_cm0_10meg_db"] == pytest.approx(20 * math.log10(20 / 20.0), abs=1e-4)


def test_sweep_curve_between_the_printed_points(tmp_path):
    frequencies, found = reject_sweep.curves(*reject_sweep.read(str(sweep_tables(tmp_path))))
    index = 35
    assert frequencies[index] == pytest.approx(10 ** 4.5)
    rejections, live = found[("cm", "mid")]
    assert live
    assert rejections[index] == pytest.approx(20 * math.log10(20 / (4e-4 * 10 ** 1.5)), abs=1e-4)
    assert found[("ps", "cm0")][0][0] == pytest.approx(80.0, abs=1e-4)


def test_sweep_matches_the_reject_bench(tmp_path):
    for name in ("sweep", "single"):
        (tmp_path / name).mkdir()
    sweep = sweep_figures(tmp_path / "sweep")
    single = dict(reject.figures(*read_reject(reject_tables(tmp_path / "single"))))
    for name in ("opamp_cmrr", "psrr"):
        for mode in reject.MODES:
            for label in ("1k", "100k"):
                key = f"{name}_{mode}_{label}_db"
                assert sweep[key] == pytest.approx(single[key], abs=1e-6)


def test_sweep_dead_copies_read_zero(tmp_path):
    figures = sweep_figures(tmp_path, unstarted=("cm_vdd",), railed={"ps_mid": 1.5})
    assert all(figures[f"opamp_cmrr_vdd_{label}_db"] == 0 for _, label in reject_sweep.POINTS)
    assert all(figures[f"psrr_mid_{label}_db"] == 0 for _, label in reject_sweep.POINTS)
    assert figures["opamp_cmrr_cm0_10_db"] == pytest.approx(100.0, abs=1e-4)
    assert figures["psrr_vdd_1meg_db"] == pytest.approx(13.9794, abs=1e-4)
    _, found = reject_sweep.curves(*reject_sweep.read(str(tmp_path)))
    assert not found[("cm", "vdd")][1] and not found[("ps", "mid")][1] and found[("cm", "mid")][1]


def test_sweep_short_of_10_mhz_fails(tmp_path):
    with pytest.raises(MeasureError, match="no AC point at 1e\\+07"):
        sweep_figures(tmp_path, frequencies=SWEEP[:-1])


def test_sweep_falling_frequencies_fail(tmp_path):
    with pytest.raises(MeasureError, match="do not rise"):
        sweep_figures(tmp_path, frequencies=SWEEP[::-1])


def test_sweep_missing_copy_fails(tmp_path):
    table, start, point = reject_sweep.read(str(sweep_tables(tmp_path)))
    del table["v(out_ps_vdd)"]
    with pytest.raises(MeasureError, match="out_ps_vdd"):
        reject_sweep.figures(table, start, point)


def test_sweep_zero_response_fails(tmp_path):
    with pytest.raises(MeasureError, match="not connected"):
        sweep_figures(tmp_path, responses=dict(RESPONSES, cm_c0=0.0))


def run_sweep_script(folder):
    return subprocess.run([sys.executable, os.path.join(MEASURE, "reject_sweep.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_sweep_script_prints_the_figures(tmp_path):
    result = run_sweep_script(sweep_tables(tmp_path))
    assert result.returncode == 0
    assert "opamp_cmrr_cm0_10_db = 100" in result.stdout
    assert len(result.stdout.splitlines()) == 30


def test_sweep_missing_file_fails(tmp_path):
    folder = sweep_tables(tmp_path)
    os.remove(folder / "reject_sweep_op.dat")
    result = run_sweep_script(folder)
    assert result.returncode != 0 and result.stdout.startswith("Error: missing data file")


def test_sweep_garbled_file_fails(tmp_path):
    folder = sweep_tables(tmp_path)
    shutil.copy(os.path.join(CASES, "reject_sweep_garbled.dat"), folder / "reject_sweep.dat")
    result = run_sweep_script(folder)
    assert result.returncode != 0 and result.stdout.startswith("Error: ") and "unreadable number" in result.stdout
