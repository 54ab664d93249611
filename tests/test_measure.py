# ==============================================================================
# test_measure.py    Known answers for the bench measurement scripts
# ==============================================================================

import cmath
import math
import os
import subprocess
import sys

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "benches", "measure")
CASES   = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, MEASURE)

import ac        # noqa: E402
import common    # noqa: E402
import driver    # noqa: E402
import enable    # noqa: E402
import function  # noqa: E402
import gm        # noqa: E402
import loop      # noqa: E402
import offset    # noqa: E402
import supply    # noqa: E402

from common import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Table writing, in the layout of ngspice wrdata
# ------------------------------------------------------------------------------

def write_table(path, scale, columns):
    names = [scale[0]]
    for name, values in columns:
        names += [name, name] if isinstance(values[0], complex) else [name]
    rows = []
    for index, x in enumerate(scale[1]):
        fields = [x]
        for _, values in columns:
            value = values[index]
            fields += [value.real, value.imag] if isinstance(value, complex) else [value]
        rows.append(" ".join(f"{field:.9e}" for field in fields))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def log_frequencies(start=10.0, stop=1e9, per_decade=100):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def linear_times(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


# ------------------------------------------------------------------------------
# common
# ------------------------------------------------------------------------------

def test_complex_columns_pair_up(tmp_path):
    path = write_table(tmp_path / "t.dat", ("frequency", [1.0, 2.0]),
                       [("v(a)", [1 + 2j, 3 - 4j]), ("v(b)", [5.0, 6.0])])
    table = common.read_table(str(path))
    assert table["v(a)"] == [1 + 2j, 3 - 4j]
    assert table["v(b)"] == [5.0, 6.0]


@pytest.mark.parametrize("name, problem", [("garbled_table.dat", "unreadable number"),
                                           ("short_row.dat", "2 fields, header has 3")])
def test_garbled_table_fails(name, problem):
    with pytest.raises(MeasureError, match=problem):
        common.read_table(os.path.join(CASES, name))


def test_non_finite_complex_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", ("frequency", [1.0, 2.0]), [("v(a)", [1 + 2j, complex(float("nan"), 1)])])
    with pytest.raises(MeasureError, match="non-finite"):
        common.read_table(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        common.read_table(str(tmp_path / "absent.dat"))


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", ("time", [0.0, 1.0]), [("v(a)", [0.0, 1.0])])
    with pytest.raises(MeasureError):
        common.column(common.read_table(str(path)), "v(b)")


def test_mean_of_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    assert common.mean_over(times, [0.0, 1.0, 2.0, 3.0], 1.0, 3.0) == pytest.approx(2.0)
    assert common.mean_over(times, [0.0, 1.0, 2.0, 3.0], 0.5, 1.5) == pytest.approx(1.0)


def test_first_fall_of_a_pole():
    frequencies = log_frequencies()
    magnitudes = [1 / abs(1 + 1j * f / 1e5) for f in frequencies]
    assert common.first_fall(frequencies, magnitudes, 2 ** -0.5) == pytest.approx(1e5, rel=1e-3)
    assert common.first_fall(frequencies, magnitudes, 2.0) is None


# ------------------------------------------------------------------------------
# ac
# ------------------------------------------------------------------------------

def ac_figures(tmp_path, corners, gains=None, unstarted=()):
    frequencies = log_frequencies(100.0, 1e8)
    columns, start = [], []
    for mode in ac.MODES:
        for level, sense in zip(ac.LEVELS, (-0.06, 0.0, 0.06)):
            copy = mode + level
            gain = (gains or {}).get(mode, 20.0)
            columns.append((f"v(out_{copy})", [gain / (1 + 1j * f / corners[mode]) for f in frequencies]))
            out = 1.63 if copy in unstarted else 1.5 + 20 * sense
            start += [(f"v(out_{copy})", [1.0, out]), (f"v(xch_{copy}.ref)", [1.5, 1.5]),
                      (f"v(xch_{copy}.inp)", [1.0 + sense / 2] * 2), (f"v(xch_{copy}.inn)", [1.0 - sense / 2] * 2)]
    path = write_table(tmp_path / "ac.dat", ("frequency", frequencies), columns)
    start_path = write_table(tmp_path / "ac_start.dat", ("time", [0.0, 40e-6]), start)
    lines = ac.figures(common.read_table(str(path)), common.read_table(str(start_path)))
    assert len(lines) == 16
    return lines


def by_level(lines, level):
    """Figures of one output level (n, z, p), in the order that ac prints them."""
    index = ac.LEVELS.index(level)
    return dict(lines[5 * index:5 * index + 5])


def test_ac_bandwidth_and_ratios(tmp_path):
    figures = dict(ac_figures(tmp_path, {"c0": 200e3, "mid": 250e3, "vdd": 300e3}))
    assert figures["bw_cm0_khz"] == pytest.approx(200, rel=0.01)
    assert figures["bw_mid_khz"] == pytest.approx(250, rel=0.01)
    assert figures["bw_vdd_khz"] == pytest.approx(300, rel=0.01)
    assert figures["ratio_cm0"] == pytest.approx(0.8, rel=0.01)
    assert figures["ratio_vdd"] == pytest.approx(1.2, rel=0.01)


def test_ac_ratios_swapped(tmp_path):
    figures = dict(ac_figures(tmp_path, {"c0": 300e3, "mid": 250e3, "vdd": 200e3}))
    assert figures["ratio_cm0"] == pytest.approx(1.2, rel=0.01)
    assert figures["ratio_vdd"] == pytest.approx(0.8, rel=0.01)


def test_ac_dead_channel_reads_zero(tmp_path):
    figures = dict(ac_figures(tmp_path, {"c0": 160e3, "mid": 160e3, "vdd": 160e3}, {"mid": 0.5}))
    assert figures["bw_mid_khz"] == 0
    assert figures["ratio_cm0"] == 0 and figures["ratio_vdd"] == 0
    assert figures["bw_cm0_khz"] == pytest.approx(160, rel=0.01)


def test_ac_gain_just_outside_two_percent_is_dead(tmp_path):
    figures = dict(ac_figures(tmp_path, {"c0": 2e5, "mid": 2e5, "vdd": 2e5}, {"vdd": 20.5, "c0": 19.7}))
    assert figures["bw_vdd_khz"] == 0
    assert figures["bw_cm0_khz"] == pytest.approx(200, rel=0.01)


def test_ac_unstarted_copy_reads_zero(tmp_path):
    lines = ac_figures(tmp_path, {"c0": 2e5, "mid": 2.5e5, "vdd": 3e5}, unstarted=("midz",))
    assert by_level(lines, "z")["bw_mid_khz"] == 0
    assert by_level(lines, "z")["ratio_cm0"] == 0
    assert by_level(lines, "n")["bw_mid_khz"] == pytest.approx(250, rel=0.01)
    assert by_level(lines, "p")["ratio_vdd"] == pytest.approx(1.2, rel=0.01)


def second_order(frequencies, corner, quality):
    return [20 / (1 - (f / corner) ** 2 + 1j * f / (quality * corner)) for f in frequencies]


def peaking_of(tmp_path, qualities):
    """Peaking of nine second-order copies, each mode with its own Q."""
    frequencies = log_frequencies(100.0, 1e8)
    columns, start = [], []
    for mode in ac.MODES:
        for level, sense in zip(ac.LEVELS, (-0.06, 0.0, 0.06)):
            copy = mode + level
            columns.append((f"v(out_{copy})", second_order(frequencies, 2e5, qualities[mode])))
            start += [(f"v(out_{copy})", [1.0, 1.5 + 20 * sense]), (f"v(xch_{copy}.ref)", [1.5, 1.5]),
                      (f"v(xch_{copy}.inp)", [1.0 + sense / 2] * 2), (f"v(xch_{copy}.inn)", [1.0 - sense / 2] * 2)]
    path = write_table(tmp_path / "ac.dat", ("frequency", frequencies), columns)
    start_path = write_table(tmp_path / "ac_start.dat", ("time", [0.0, 40e-6]), start)
    return dict(ac.figures(common.read_table(str(path)), common.read_table(str(start_path))))["peaking_db"]


def test_ac_peaking_of_a_second_order_response(tmp_path):
    # Q = 1 peaks at Q / sqrt(1 - 1/(4 Q^2)), 1.249 dB; Q = 0.5 never rises
    expected = 20 * math.log10(1 / math.sqrt(0.75))
    assert peaking_of(tmp_path, {"c0": 0.5, "mid": 1.0, "vdd": 0.5}) == pytest.approx(expected, abs=0.02)
    assert peaking_of(tmp_path, {"c0": 1.0, "mid": 0.5, "vdd": 0.6}) == pytest.approx(expected, abs=0.02)


def test_ac_no_peaking_for_a_first_order_response(tmp_path):
    figures = dict(ac_figures(tmp_path, {"c0": 2e5, "mid": 2.5e5, "vdd": 3e5}))
    assert figures["peaking_db"] < 0.01


def test_ac_missing_start_column_fails(tmp_path):
    frequencies = log_frequencies(100.0, 1e8)
    columns = [(f"v(out_{mode}{level})", [20 / (1 + 1j * f / 2e5) for f in frequencies])
               for mode in ac.MODES for level in ac.LEVELS]
    path = write_table(tmp_path / "ac.dat", ("frequency", frequencies), columns)
    start_path = write_table(tmp_path / "ac_start.dat", ("time", [0.0, 1.0]), [("v(out_c0n)", [0.3, 0.3])])
    with pytest.raises(MeasureError):
        ac.figures(common.read_table(str(path)), common.read_table(str(start_path)))


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

def probe_data(loop_gain, source_ratio):
    """Voltage and current injection into a driver of gain A and impedance ratio r = Zo/ZL.

    The loop gain is A/(1 + r), so A = T (1 + r).
    """
    amplifier = loop_gain * (1 + source_ratio)
    out = 1 / (1 + amplifier + source_ratio)
    amp = out - 1
    probe = -1 / (1 + (amplifier + 1) / source_ratio)
    return amp, out, probe


def loop_tables(tmp_path, unity_frequencies, sign=1):
    frequencies = log_frequencies()
    voltage, current = [], []
    for mode in loop.MODES:
        for level in loop.LEVELS:
            unity = unity_frequencies[mode]
            data = [probe_data(sign * unity / (1j * f) / (1 + 1j * f / unity), 0.3) for f in frequencies]
            copy = mode + level
            voltage += [(f"v(amp_{copy})", [row[0] for row in data]), (f"v(out_{copy})", [row[1] for row in data])]
            current.append((f"i(vprobe_{copy})", [row[2] for row in data]))
    operating = [("v(ref_source)", [1.5])]
    for mode in loop.MODES:
        for level, sense in zip(loop.LEVELS, (-0.06, 0.0, 0.06)):
            copy = mode + level
            operating += [(f"v(out_{copy})", [1.5 + 20 * sense]),
                          (f"v(xch_{copy}.inp)", [1.0 + sense / 2]), (f"v(xch_{copy}.inn)", [1.0 - sense / 2])]
    return (write_table(tmp_path / "op.dat", ("dummy", [0.0]), operating),
            write_table(tmp_path / "voltage.dat", ("frequency", frequencies), voltage),
            write_table(tmp_path / "current.dat", ("frequency", frequencies), current))


def loop_figures(paths):
    tables = [common.read_table(str(path)) for path in paths]
    return loop.figures(*tables)


def test_tian_combination_returns_loop_gain():
    for loop_gain in (1000.0, 2 - 3j, -0.5j):
        for ratio in (0.01, 1.0, 7.0):
            amp, out, probe = probe_data(loop_gain, ratio)
            assert loop.return_ratio(amp, out, probe) == pytest.approx(loop_gain)


def test_phase_margin_of_integrator_with_pole(tmp_path):
    # |T| = 1 at 0.786 fu, so PM = 90 - atan(0.786) = 51.83 deg.
    paths = loop_tables(tmp_path, {"c0": 1e5, "mid": 2e5, "vdd": 4e5})
    lines = loop_figures(paths)
    margins = [value for name, value in lines if name.startswith("pm_")]
    assert len(margins) == 9
    for value in margins:
        assert value == pytest.approx(51.83, abs=0.2)
    crossovers = dict(lines)
    assert crossovers["crossover_midz_khz"] == pytest.approx(0.786 * 200, rel=0.01)
    assert crossovers["crossover_c0n_khz"] == pytest.approx(0.786 * 100, rel=0.01)


def test_inverted_loop_is_not_a_margin(tmp_path):
    paths = loop_tables(tmp_path, {"c0": 1e5, "mid": 1e5, "vdd": 1e5}, sign=-1)
    margins = [value for name, value in loop_figures(paths) if name.startswith("pm_")]
    for value in margins:
        assert abs(value - 51.83) > 90


def test_loop_dead_channel_fails(tmp_path):
    paths = loop_tables(tmp_path, {"c0": 1e5, "mid": 1e5, "vdd": 1e5})
    table = common.read_table(str(paths[0]))
    table["v(out_vddp)"] = [2.0]
    with pytest.raises(MeasureError):
        loop.figures(table, common.read_table(str(paths[1])), common.read_table(str(paths[2])))


# ------------------------------------------------------------------------------
# enable
# ------------------------------------------------------------------------------

def enable_case(final, tau, ring_at=None):
    times = linear_times(46e-6, 10e-9)
    drive = [0.0 if t < 5e-6 else 3.3 for t in times]
    out = []
    for t in times:
        value = 1.65 if t < 5e-6 else final + (1.65 - final) * math.exp(-(t - 5e-6) / tau)
        if ring_at and ring_at <= t < ring_at + 0.2e-6:
            value += 0.05
        out.append(value)
    reference = [1.5] * len(times)
    plus = [1.67] * len(times)
    minus = [1.63] * len(times)
    return times, drive, out, reference, plus, minus


def test_settling_of_an_exponential():
    # 1% of 2.3 V from a 0.65 V step: t = tau ln(0.65/0.023) = 3.34 tau.
    settle = enable.settle_us(*enable_case(2.3, 1e-6))
    assert settle == pytest.approx(3.34, abs=0.05)


def test_settling_takes_the_last_exit():
    settle = enable.settle_us(*enable_case(2.3, 1e-6, ring_at=12e-6))
    assert settle == pytest.approx(7.2, abs=0.05)


def test_dead_channel_never_settles():
    assert enable.settle_us(*enable_case(1.63, 1e-9)) == 40


def test_enable_without_edge_fails():
    times, drive, out, reference, plus, minus = enable_case(2.3, 1e-6)
    with pytest.raises(MeasureError):
        enable.settle_us(times, [0.0] * len(times), out, reference, plus, minus)


def test_enable_run_too_short_fails():
    case = enable_case(2.3, 1e-6)
    cut = len([t for t in case[0] if t <= 40e-6])
    with pytest.raises(MeasureError):
        enable.settle_us(*(signal[:cut] for signal in case))


def overshoot_case(start, final, peak):
    """OUT steps from start by a triangle that passes final by peak at 6 us and is back at 7 us."""
    times, drive, _, reference, plus, minus = enable_case(final, 1e-6)
    far = final + peak if final > start else final - peak
    out = []
    for t in times:
        if t < 5e-6:
            out.append(start)
        elif t < 6e-6:
            out.append(start + (far - start) * (t - 5e-6) / 1e-6)
        elif t < 7e-6:
            out.append(far + (final - far) * (t - 6e-6) / 1e-6)
        else:
            out.append(final)
    return times, drive, out, reference, plus, minus


def test_overshoot_rising():
    assert enable.overshoot_mv(*overshoot_case(1.46, 2.3, 0.12)) == pytest.approx(120, abs=0.5)


def test_overshoot_falling():
    # the live check wants a final of 2.3 V, so OUT falls to it from above
    assert enable.overshoot_mv(*overshoot_case(2.99, 2.3, 0.2)) == pytest.approx(200, abs=0.5)


def test_monotonic_approach_reads_zero():
    assert enable.overshoot_mv(*enable_case(2.3, 1e-6)) == 0


def test_excursion_against_travel_reads_zero():
    # OUT first dips below its start, then rises monotonically to 2.3 V
    times, drive, out, reference, plus, minus = enable_case(2.3, 1e-6)
    out = [value - 0.5 if 5e-6 <= t < 5.5e-6 else value for t, value in zip(times, out)]
    assert enable.overshoot_mv(times, drive, out, reference, plus, minus) == 0


def test_overshoot_counts_after_the_edge_only():
    times, drive, out, reference, plus, minus = overshoot_case(1.46, 2.3, 0.12)
    out = [2.9 if t < 4e-6 else value for t, value in zip(times, out)]
    assert enable.overshoot_mv(times, drive, out, reference, plus, minus) == pytest.approx(120, abs=0.5)


def test_dead_channel_overshoot_fails():
    assert enable.overshoot_mv(*enable_case(1.63, 1e-9)) == 2400


def test_overshoot_without_edge_fails():
    times, drive, out, reference, plus, minus = overshoot_case(1.46, 2.3, 0.12)
    with pytest.raises(MeasureError):
        enable.overshoot_mv(times, [0.0] * len(times), out, reference, plus, minus)


def dip_case(start, final, depth):
    """OUT moves from start away from final by depth at 5.5 us, is back at 6 us and reaches final at 7 us."""
    times, drive, _, reference, plus, minus = enable_case(final, 1e-6)
    far = start - depth if final > start else start + depth
    out = []
    for t in times:
        if t < 5e-6:
            out.append(start)
        elif t < 5.5e-6:
            out.append(start + (far - start) * (t - 5e-6) / 0.5e-6)
        elif t < 6e-6:
            out.append(far + (start - far) * (t - 5.5e-6) / 0.5e-6)
        elif t < 7e-6:
            out.append(start + (final - start) * (t - 6e-6) / 1e-6)
        else:
            out.append(final)
    return times, drive, out, reference, plus, minus


def test_dip_rising():
    assert enable.dip_mv(*dip_case(1.74, 2.3, 0.256)) == pytest.approx(256, abs=0.5)


def test_dip_falling():
    assert enable.dip_mv(*dip_case(2.99, 2.3, 0.15)) == pytest.approx(150, abs=0.5)


def test_dip_is_not_overshoot():
    assert enable.dip_mv(*overshoot_case(1.46, 2.3, 0.12)) == 0
    assert enable.dip_mv(*overshoot_case(2.99, 2.3, 0.2)) == 0
    assert enable.overshoot_mv(*dip_case(1.74, 2.3, 0.256)) == 0


def test_monotonic_approach_has_no_dip():
    assert enable.dip_mv(*enable_case(2.3, 1e-6)) == 0


def test_dip_counts_after_the_edge_only():
    times, drive, out, reference, plus, minus = dip_case(1.74, 2.3, 0.256)
    out = [0.5 if t < 4e-6 else value for t, value in zip(times, out)]
    assert enable.dip_mv(times, drive, out, reference, plus, minus) == pytest.approx(256, abs=0.5)


def test_dead_channel_dip_fails():
    assert enable.dip_mv(*enable_case(1.63, 1e-9)) == 2400


def test_dip_without_edge_fails():
    times, drive, out, reference, plus, minus = dip_case(1.74, 2.3, 0.256)
    with pytest.raises(MeasureError):
        enable.dip_mv(times, [0.0] * len(times), out, reference, plus, minus)


# ------------------------------------------------------------------------------
# function
# ------------------------------------------------------------------------------

def function_table(tmp_path, errors):
    times = linear_times(80e-6, 0.1e-6)
    senses = [-0.06, -0.03, 0.0, 0.03, 0.06]
    columns = []
    for mode in function.MODES:
        out, plus, minus = [], [], []
        for t in times:
            step = min(4, max(0, int((t - 20e-6) // 15e-6) + 1)) if t >= 20e-6 else 0
            sense = senses[step]
            out.append(1.5 + 20 * sense + errors[mode][step])
            plus.append(1.0 + sense / 2)
            minus.append(1.0 - sense / 2)
        columns += [(f"v(out_{mode})", out), (f"v(xch_{mode}.ref)", [1.5] * len(times)),
                    (f"v(xch_{mode}.inp)", plus), (f"v(xch_{mode}.inn)", minus)]
    path = write_table(tmp_path / "function.dat", ("time", times), columns)
    return dict(function.figures(common.read_table(str(path))))


def test_function_error(tmp_path):
    errors = {"c0": [0, 0, 0, 0, 0.012], "mid": [0, -0.024, 0, 0, 0], "vdd": [0, 0, 0, 0, 0]}
    figures = function_table(tmp_path, errors)
    assert figures["err_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["error_c0_p60mv_mv"] == pytest.approx(12, rel=1e-3)


def test_function_worst_in_other_order(tmp_path):
    errors = {"c0": [0, -0.024, 0, 0, 0], "mid": [0, 0, 0, 0, 0.012], "vdd": [0, 0, 0, 0, 0]}
    figures = function_table(tmp_path, errors)
    assert figures["err_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["error_c0_m30mv_mv"] == pytest.approx(24, rel=1e-3)


def test_function_missing_copy_fails(tmp_path):
    path = write_table(tmp_path / "function.dat", ("time", [0.0, 80e-6]),
                       [("v(out_c0)", [1.5, 1.5])])
    with pytest.raises(MeasureError):
        function.figures(common.read_table(str(path)))


# ------------------------------------------------------------------------------
# driver
# ------------------------------------------------------------------------------

def driver_table(tmp_path, currents, dead=()):
    times = [0.0, 10e-6, 30e-6]
    columns = []
    for mode in driver.MODES:
        out = 1.5 if mode in dead else 2.7
        columns += [(f"v(out_{mode})", [out] * 3), (f"v(xch_{mode}.ref)", [1.5] * 3),
                    (f"v(xch_{mode}.inp)", [1.03] * 3), (f"v(xch_{mode}.inn)", [0.97] * 3),
                    (driver.driver_column(mode), [-currents[mode]] * 3)]
    path = write_table(tmp_path / "driver.dat", ("time", times), columns)
    return dict(driver.figures(common.read_table(str(path))))


def test_driver_least_current(tmp_path):
    figures = driver_table(tmp_path, {"c0": 25e-6, "mid": 50e-6, "vdd": 100e-6})
    assert figures["driver_min_ua"] == pytest.approx(25, rel=1e-3)
    assert figures["driver_vdd_ua"] == pytest.approx(100, rel=1e-3)


def test_driver_least_current_other_order(tmp_path):
    figures = driver_table(tmp_path, {"c0": 100e-6, "mid": 50e-6, "vdd": 25e-6})
    assert figures["driver_min_ua"] == pytest.approx(25, rel=1e-3)


def test_dead_copy_reads_no_driver_current(tmp_path):
    figures = driver_table(tmp_path, {"c0": 100e-6, "mid": 50e-6, "vdd": 80e-6}, dead=("mid",))
    assert figures["driver_min_ua"] == 0


def test_driver_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "driver.dat", ("time", [0.0, 30e-6]),
                       [("v(out_c0)", [2.7, 2.7])])
    with pytest.raises(MeasureError):
        driver.figures(common.read_table(str(path)))


# ------------------------------------------------------------------------------
# offset
# ------------------------------------------------------------------------------

def offset_table(tmp_path, offsets, moves):
    times = linear_times(40e-6, 0.1e-6)
    columns = []
    for mode in offset.MODES:
        out, plus, minus = [], [], []
        for t in times:
            sense = 0.03 if t > 30e-6 else 0.0
            gain_move = moves[mode] / 0.6 if t > 30e-6 else 1.0
            out.append(1.5 + 20 * offsets[mode] + 20 * sense * gain_move)
            plus.append(1.6 + sense / 2)
            minus.append(1.6 - sense / 2)
        columns += [(f"v(out_{mode})", out), (f"v(xch_{mode}.ref)", [1.5] * len(times)),
                    (f"v(xch_{mode}.inp)", plus), (f"v(xch_{mode}.inn)", minus)]
    return common.read_table(str(write_table(tmp_path / "offset.dat", ("time", times), columns)))


def test_offset_is_signed_and_input_referred(tmp_path):
    table = offset_table(tmp_path, {"mid": 0.003, "vdd": -0.0015}, {"mid": 0.6, "vdd": 0.6})
    assert offset.offset_mv(table, "mid") == pytest.approx(3.0, abs=1e-3)
    assert offset.offset_mv(table, "vdd") == pytest.approx(-1.5, abs=1e-3)


def test_offset_step_check(tmp_path):
    table = offset_table(tmp_path, {"mid": 0.0, "vdd": 0.0}, {"mid": 0.6 * 1.019, "vdd": 0.6 * 0.97})
    assert offset.offset_mv(table, "mid") == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(MeasureError):
        offset.offset_mv(table, "vdd")


def test_offset_dead_channel_fails(tmp_path):
    table = offset_table(tmp_path, {"mid": 0.0065, "vdd": 0.0}, {"mid": 0.0, "vdd": 0.6})
    with pytest.raises(MeasureError):
        offset.offset_mv(table, "mid")


# ------------------------------------------------------------------------------
# supply and power-down
# ------------------------------------------------------------------------------

def supply_table(tmp_path, name, currents):
    times = linear_times(30e-6, 0.1e-6)
    columns = [(f"i(vsupply_{mode})", [-currents[mode]] * len(times)) for mode in supply.MODES]
    return common.read_table(str(write_table(tmp_path / name, ("time", times), columns)))


def test_supply_current_magnitudes(tmp_path):
    table = supply_table(tmp_path, "supply.dat", {"c0": 130e-6, "mid": 137e-6, "vdd": 128e-6})
    figures = supply.figures("supply", table)
    assert [value for _, value in figures] == pytest.approx([130, 137, 128])
    assert all(name == "idd_ua" for name, _ in figures)


def test_supply_dead_bias_fails(tmp_path):
    table = supply_table(tmp_path, "supply.dat", {"c0": 130e-6, "mid": 2e-9, "vdd": 128e-6})
    with pytest.raises(MeasureError):
        supply.figures("supply", table)


def test_powerdown_in_nanoamps(tmp_path):
    table = supply_table(tmp_path, "powerdown.dat", {"c0": 3e-9, "mid": 0.5e-9, "vdd": 12e-9})
    assert [value for _, value in supply.figures("powerdown", table)] == pytest.approx([3, 0.5, 12])


def test_supply_script_rejects_unknown_bench():
    result = subprocess.run([sys.executable, os.path.join(MEASURE, "supply.py"), "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout.startswith("Error")


# ------------------------------------------------------------------------------
# gm
# ------------------------------------------------------------------------------

def gm_rows(values, ib=2.5e-6):
    rows = [("mid", 1.64, 16.7e-6, ib)]
    rows += [("sweep", 0.07 + 0.05 * index, value, ib) for index, value in enumerate(values)]
    return rows


def test_gm_deviation_both_orders():
    bump_then_dip = dict(gm.figures(gm_rows([16.7e-6, 18.37e-6, 15.865e-6, 16.7e-6])))
    dip_then_bump = dict(gm.figures(gm_rows([16.7e-6, 15.865e-6, 18.37e-6, 16.7e-6])))
    assert bump_then_dip["dev_pct"] == pytest.approx(10.0, rel=1e-3)
    assert dip_then_bump["dev_pct"] == pytest.approx(10.0, rel=1e-3)
    assert bump_then_dip["gm_mid_us"] == pytest.approx(16.7)
    # 16.7 uS at the top from two n devices of 2Ib = 5 uA each
    assert bump_then_dip["gmid_n_vdd_per_v"] == pytest.approx(3.34)


def test_gm_over_id_without_bias_current_fails():
    with pytest.raises(MeasureError, match="no current"):
        gm.figures(gm_rows([16.7e-6, 16.7e-6], ib=0.0))


def test_gm_single_pairs_and_places_both_orders():
    dip_first = dict(gm.figures(gm_rows([16.2e-6, 15.0e-6, 18.4e-6, 17.5e-6])))
    bump_first = dict(gm.figures(gm_rows([17.5e-6, 18.4e-6, 15.0e-6, 16.2e-6])))
    assert dip_first["gm_p_alone_us"] == pytest.approx(16.2)
    assert dip_first["gm_n_alone_us"] == pytest.approx(17.5)
    assert dip_first["gm_min_us"] == pytest.approx(15.0)
    assert dip_first["vcm_gm_min_v"] == pytest.approx(0.12)
    assert dip_first["gm_max_us"] == pytest.approx(18.4)
    assert dip_first["vcm_gm_max_v"] == pytest.approx(0.17)
    assert bump_first["gm_p_alone_us"] == pytest.approx(17.5)
    assert bump_first["gm_n_alone_us"] == pytest.approx(16.2)
    assert bump_first["vcm_gm_min_v"] == pytest.approx(0.17)
    assert bump_first["vcm_gm_max_v"] == pytest.approx(0.12)


def test_gm_single_pairs_follow_common_mode_not_row_order():
    rows = gm_rows([16.2e-6, 15.0e-6, 18.4e-6, 17.5e-6])
    figures = dict(gm.figures(rows[:1] + rows[:0:-1]))
    assert figures["gm_p_alone_us"] == pytest.approx(16.2)
    assert figures["gm_n_alone_us"] == pytest.approx(17.5)
    assert figures["vcm_gm_min_v"] == pytest.approx(0.12)


@pytest.mark.parametrize("name, problem", [("gm_no_header.dat", "no header"),
                                           ("gm_dead.dat", "not biased")])
def test_gm_bad_input_fails(name, problem):
    with pytest.raises(MeasureError, match=problem):
        gm.figures(gm.read_rows(os.path.join(CASES, name)))


def test_gm_non_finite_row_fails(tmp_path):
    path = tmp_path / "gm.dat"
    path.write_text("place vcm_amp gm ib\n"
                    "mid 1.64 1.67e-05 2.5e-06\n"
                    "sweep 0.07 1.62e-05 2.5e-06\n"
                    "sweep 0.12 nan 2.5e-06\n"
                    "sweep 0.17 1.63e-05 2.5e-06\n")
    with pytest.raises(MeasureError, match="non-finite"):
        gm.figures(gm.read_rows(str(path)))


def test_script_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(MEASURE, "ac.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and result.stdout.startswith("Error")


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------

import startup  # noqa: E402


def startup_table(tmp_path, finals, errors=None, omit=None):
    """Supply currents and channel pins of each case; errors maps a case to OUT - REF against time."""
    times = linear_times(140e-6, 0.5e-6)
    errors = errors or {}
    columns = []
    for case in startup.CASES:
        # a late step in the last 5 us checks that only the window counts
        columns.append((f"i(vsupply_{case})",
                        [-(finals[case] if t > 134e-6 else 100e-6) for t in times]))
    for case in startup.CASES:
        error = errors.get(case, lambda t: 0.0)
        columns += [(f"v(out_{case})", [1.5 + error(t) for t in times]),
                    (f"v(xch_{case}.ref)", [1.5] * len(times)),
                    (f"v(xch_{case}.inp)", [1.65] * len(times)),
                    (f"v(xch_{case}.inn)", [1.65] * len(times))]
    columns = [(name, values) for name, values in columns if name != omit]
    return common.read_table(str(write_table(tmp_path / "startup.dat", ("time", times), columns)))


def test_startup_least_current_both_orders(tmp_path):
    first = dict(startup.figures(startup_table(tmp_path, {"fast": 2e-9, "slow": 130e-6, "toggle": 128e-6})))
    second = dict(startup.figures(startup_table(tmp_path, {"fast": 130e-6, "slow": 128e-6, "toggle": 2e-9})))
    assert first["idd_min_ua"] == pytest.approx(0.002, rel=0.02)
    assert second["idd_min_ua"] == pytest.approx(0.002, rel=0.02)
    assert first["case_slow_ua"] == pytest.approx(130, rel=0.02)


def test_startup_dead_output_reads_zero_both_orders(tmp_path):
    currents = {"fast": 64e-6, "slow": 130e-6, "toggle": 128e-6}

    def dead(time):
        return -1.48

    first = dict(startup.figures(startup_table(tmp_path, currents, {"fast": dead})))
    second = dict(startup.figures(startup_table(tmp_path, currents, {"toggle": dead})))
    assert first["case_fast_ua"] == 0 and first["idd_min_ua"] == 0
    assert first["case_slow_ua"] == pytest.approx(130, rel=0.02)
    assert second["case_toggle_ua"] == 0 and second["idd_min_ua"] == 0
    assert second["case_fast_ua"] == pytest.approx(64, rel=0.02)


def test_startup_live_band_edges(tmp_path):
    currents = {"fast": 120e-6, "slow": 130e-6, "toggle": 128e-6}
    inside = dict(startup.figures(startup_table(tmp_path, currents, {"slow": lambda t: 0.045})))
    outside = dict(startup.figures(startup_table(tmp_path, currents, {"slow": lambda t: -0.051})))
    assert inside["case_slow_ua"] == pytest.approx(130, rel=0.02)
    assert outside["case_slow_ua"] == 0


def test_startup_liveness_counts_in_the_window_only(tmp_path):
    currents = {"fast": 120e-6, "slow": 130e-6, "toggle": 128e-6}
    early = dict(startup.figures(startup_table(tmp_path, currents, {"fast": lambda t: 0.8 if t < 130e-6 else 0.0})))
    late = dict(startup.figures(startup_table(tmp_path, currents, {"fast": lambda t: 0.3 if t > 138e-6 else 0.0})))
    assert early["case_fast_ua"] == pytest.approx(120, rel=0.02)
    assert late["case_fast_ua"] == 0


def test_startup_missing_output_fails(tmp_path):
    table = startup_table(tmp_path, {"fast": 120e-6, "slow": 130e-6, "toggle": 128e-6}, omit="v(out_slow)")
    with pytest.raises(MeasureError, match="v\\(out_slow\\)"):
        startup.figures(table)


def test_startup_missing_case_fails(tmp_path):
    times = linear_times(140e-6, 0.5e-6)
    path = write_table(tmp_path / "startup.dat", ("time", times),
                       [("i(vsupply_fast)", [-1e-4] * len(times)), ("i(vsupply_slow)", [-1e-4] * len(times))])
    with pytest.raises(MeasureError):
        startup.figures(common.read_table(str(path)))


# ------------------------------------------------------------------------------
# back-powering
# ------------------------------------------------------------------------------

import backpower  # noqa: E402


def backpower_table(tmp_path, supply_current, ref_current, vdd=0.0, bus=3.6, stop=40e-6):
    times = linear_times(stop, 0.1e-6)

    # a step 1 us before the window checks that only the window counts
    before = stop - 11e-6
    columns = [("i(vsupply)", [supply_current if t > before else 5 * supply_current for t in times]),
               ("i(vref_source)", [ref_current if t > before else -14e-6 for t in times]),
               ("v(vdd)", [vdd] * len(times)),
               ("v(bus)", [bus * min(1.0, t / 11e-6) for t in times])]
    return common.read_table(str(write_table(tmp_path / "backpower.dat", ("time", times), columns)))


def test_backpower_currents(tmp_path):
    figures = dict(backpower.figures(backpower_table(tmp_path, 29.6e-6, 20e-6)))
    assert figures["ivdd_ua"] == pytest.approx(29.6, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(-20.0, rel=1e-3)


def test_backpower_ref_sign_follows_direction(tmp_path):
    sinking = dict(backpower.figures(backpower_table(tmp_path, 29.6e-6, 20e-6)))
    sourcing = dict(backpower.figures(backpower_table(tmp_path, 29.6e-6, -14e-6)))
    assert sinking["iref_ua"] < 0 < sourcing["iref_ua"]
    assert sourcing["iref_ua"] == pytest.approx(14.0, rel=1e-3)


def test_backpower_supply_current_is_a_magnitude(tmp_path):
    figures = dict(backpower.figures(backpower_table(tmp_path, -45e-6, 20e-6)))
    assert figures["ivdd_ua"] == pytest.approx(45.0, rel=1e-3)


def test_backpower_powered_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="VDD reaches"):
        backpower.figures(backpower_table(tmp_path, -2e-9, 20e-6, vdd=3.3))


def test_backpower_low_bus_fails(tmp_path):
    with pytest.raises(MeasureError, match="bus"):
        backpower.figures(backpower_table(tmp_path, 29.6e-6, 20e-6, bus=3.3))


def test_backpower_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="window"):
        backpower.figures(backpower_table(tmp_path, 29.6e-6, 20e-6, stop=8e-6))


def test_backpower_missing_column_fails(tmp_path):
    times = linear_times(40e-6, 0.1e-6)
    path = write_table(tmp_path / "backpower.dat", ("time", times),
                       [("i(vsupply)", [3e-5] * len(times)), ("v(vdd)", [0.0] * len(times)),
                        ("v(bus)", [3.6] * len(times))])
    with pytest.raises(MeasureError, match="i\\(vref_source\\)"):
        backpower.figures(common.read_table(str(path)))


@pytest.mark.parametrize("case", [None, "backpower_garbled.dat"])
def test_backpower_script_fails_on_bad_input(tmp_path, case):
    if case:
        (tmp_path / "backpower.dat").write_text(open(os.path.join(CASES, case)).read())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(MEASURE, "backpower.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and result.stdout.startswith("Error")
