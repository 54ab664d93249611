# ==============================================================================
# test_records.py    Known answers for the model records
# ==============================================================================

import csv
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import records         # noqa: E402
import stirail_model   # noqa: E402

from records import RecordError   # noqa: E402
from stirail_model import ModelError   # noqa: E402

VDD   = 3.3
VREF  = 1.5
BETA  = 1 / 21
REST  = VDD / 2 - 0.02


# ------------------------------------------------------------------------------
# Synthetic model parameters
# ------------------------------------------------------------------------------

def parameters(gm_low=15e-6, gm_mid=15e-6, gm_high=15e-6, vdd=VDD, **changes):
    low = VREF * BETA
    high = vdd * (1 - BETA) + VREF * BETA
    middle = (vdd / 2) * (1 - BETA) + VREF * BETA
    table = {"vdd": vdd, "vref": VREF, "sweep_vcm": [low, middle, high], "sweep_gm": [gm_low, gm_mid, gm_high],
             "gm_mid": gm_mid, "crossover_hz": 200e3, "crossover_gain": 21.0, "crossover_lag": 91.0,
             "a0_mid": 5e5, "gm2": 1e-3,
             "r_out": 6e4, "c_out": 14e-12, "beta": BETA, "beta_plus": BETA,
             "o1_level": 1.63, "slew_push": 4e-6, "slew_pull": 4e-6, "t_start": 2e-6, "out_start": 1.63,
             "out_final": 2.3,
             "figures": {"transistor_bw_cm0_khz": 240.0, "transistor_bw_mid_khz": 226.0,
                         "transistor_bw_vdd_khz": 241.0}}
    table.update(changes)
    return table


def write_parameters(records_folder, corner, table):
    path = records.parameters_path(str(records_folder), corner)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        json.dump(table, handle)
    return path


def read_csv(path):
    with open(path) as handle:
        return list(csv.reader(handle))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = write_parameters(tmp_path, "tt", parameters())
    assert records.load_parameters(path)["a0_mid"] == 5e5


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        records.load_parameters(records.parameters_path(str(tmp_path), "tt"))


def test_garbled_parameters_fail():
    with pytest.raises(RecordError, match="unreadable"):
        records.load_parameters(os.path.join(CASES, "model_parameters_garbled.json"))


def test_parameters_without_a_value_fail(tmp_path):
    table = parameters()
    del table["slew_pull"]
    with pytest.raises(RecordError, match="slew_pull"):
        records.load_parameters(write_parameters(tmp_path, "tt", table))


@pytest.mark.parametrize("value", [float("nan"), "1e-12", None, []])
def test_parameters_with_a_bad_number_fail(tmp_path, value):
    with pytest.raises(RecordError, match="c_out"):
        records.load_parameters(write_parameters(tmp_path, "tt", parameters(c_out=value)))


def test_record_without_parameters_fails(tmp_path):
    for record in ("bandwidth", "offset", "settling"):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "records.py"), record,
                                 "--records", str(tmp_path)], capture_output=True, text=True)
        assert result.returncode != 0 and result.stdout.startswith("Error: missing")


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

def test_common_modes_end_at_vdd_exactly():
    modes = records.common_modes(3.3)
    assert len(modes) == 67 and modes[0] == 0.0 and modes[-1] == 3.3
    assert np.allclose(np.diff(modes), 0.05)
    assert records.common_modes(3.32)[-1] == 3.32
    assert len(records.common_modes(3.0)) == 61


def test_flat_gm_gives_flat_bandwidth():
    channel = stirail_model.Channel.from_parameters(parameters())
    modes, bandwidths = records.bandwidth_curve(channel, VDD)
    assert records.flatness(modes, bandwidths)[-1] == pytest.approx(1.0, abs=1e-6)


def test_gm_dip_sets_the_least_bandwidth():
    channel = stirail_model.Channel.from_parameters(parameters(gm_mid=10e-6, gm_low=15e-6, gm_high=15e-6))
    least, at_least, greatest, at_greatest, ratio = records.flatness(*records.bandwidth_curve(channel, VDD))
    assert at_least == pytest.approx(VDD / 2, abs=0.026)
    assert at_greatest in (0.0, VDD)
    assert ratio == pytest.approx(1.5, rel=0.02)


def test_bandwidth_record_writes_both_tables(tmp_path, capsys):
    for corner, vdd in (("tt", 3.3), ("ss_cold", 3.0), ("ff_hot", 3.6)):
        write_parameters(tmp_path, corner, parameters(vdd=vdd))
    records.record_bandwidth(str(tmp_path))
    model = read_csv(tmp_path / "bandwidth.csv")
    transistors = read_csv(tmp_path / "bandwidth_transistors.csv")
    assert model[0] == ["corner", "vcm_v", "model_bw_khz"]
    assert len(model) == 1 + 67 + 61 + 73
    assert transistors[0] == ["corner", "vcm_v", "transistor_bw_khz"]
    assert transistors[4:7] == [["ss_cold", "0.000", "240.0000"], ["ss_cold", "1.500", "226.0000"],
                                ["ss_cold", "3.000", "241.0000"]]
    assert "flatness" in capsys.readouterr().out


def test_bandwidth_record_without_a_transistor_figure_fails(tmp_path):
    for corner in records.CORNERS:
        write_parameters(tmp_path, corner, parameters(figures={}))
    with pytest.raises(RecordError, match="transistor_bw_cm0_khz"):
        records.record_bandwidth(str(tmp_path))


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_known_sigma_without_ratio_mismatch():
    modes = [0.0, VDD / 2, VDD]
    sigmas = [[1e-3], [1e-3], [1e-3]]
    offsets = records.draw_offsets(sigmas, 0.0, modes, VREF)
    assert offsets.shape == (1000, 3)
    for index in range(3):
        assert np.std(offsets[:, index], ddof=1) == pytest.approx(1e-3, rel=0.1)
    assert np.array_equal(offsets, records.draw_offsets(sigmas, 0.0, modes, VREF))


def test_ratio_mismatch_alone_vanishes_at_vref():
    modes = [VREF, 3.6]
    offsets = records.draw_offsets([[0.0], [0.0]], 0.01, modes, VREF)
    assert np.all(offsets[:, 0] == 0)
    assert np.std(offsets[:, 1], ddof=1) == pytest.approx(0.01 * 2.1 / 21, rel=0.1)


@pytest.mark.parametrize("units_input, units_feedback", [(1, 20), (16, 20)])
def test_ratio_formula_matches_drawn_units(units_input, units_feedback):
    drawn = records.drawn_ratio_sigma(1e-3, units_input, units_feedback)
    expected = stirail_model.ratio_mismatch_sigma(1e-3, units_feedback, units_input)
    assert drawn == pytest.approx(expected, rel=0.02)


NETWORK_CASE = os.path.join(CASES, "network_units.spice")


def test_network_units_of_a_known_schematic():
    assert records.network_units(NETWORK_CASE) == (2, 3)


def test_network_units_of_the_channel():
    assert records.network_units() == (16, 20)
    assert 20 * math.log10(21 / (3 * records.network_ratio_sigma())) >= 80


@pytest.mark.parametrize("change", [("xr3_b", "xq3_b"), ("l=370u", "l=380u")],
                         ids=["unequal_r1_r3", "other_unit_size"])
def test_network_units_refuse_a_broken_schematic(tmp_path, change):
    path = tmp_path / "network.spice"
    path.write_text(open(NETWORK_CASE).read().replace(*change, 1))
    with pytest.raises(records.RecordError):
        records.network_units(str(path))


def test_network_units_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.network_units(str(tmp_path / "absent.spice"))


def test_degenerated_gm():
    assert stirail_model.degenerated_gm(80e-6, 0.0) == 80e-6
    assert stirail_model.degenerated_gm(80e-6, 20e3) == pytest.approx(80e-6 / 2.6)


def test_core_geometry_reads_total_widths():
    geometry = records.core_geometry()
    assert geometry["xn_inp"] == {"model": "sg13_hv_nmos", "w": pytest.approx(3.4e-6), "l": pytest.approx(12e-6),
                                  "ng": 2}
    assert geometry["xtop_in"]["w"] == pytest.approx(100e-6)
    assert geometry["xres_top_in"]["l"] == pytest.approx(460e-6)


def device_points(gm_n, gm_p, current=10e-6, resistance=20e3, gm_source=80e-6):
    point = {}
    for device, gm in (("xn_inp", gm_n), ("xn_inn", gm_n), ("xp_inp", gm_p), ("xp_inn", gm_p)):
        point[device] = {"gm": gm, "gds": 0.0, "id": 0.0, "r": 0.0}
    for device in ("xtop_in", "xtop_out", "xmirror_in", "xmirror_out"):
        point[device] = {"gm": gm_source, "gds": 1e-7, "id": current, "r": resistance}
    return {copy: point for copy in records.COPIES}


def test_offset_terms_refer_through_the_input_gm():
    geometry = records.core_geometry()
    terms = records.offset_terms(device_points(16e-6, 0.0), geometry)["vdd"]
    n_sigma = math.sqrt(2) * stirail_model.pelgrom_sigma(7e-9, 3.4e-6, 12e-6)
    assert terms["n pair"] == pytest.approx(n_sigma)
    assert terms["p pair"] == 0.0
    # threshold, current factor and rppd terms of the degenerated top sources
    gm, resistance, current = 80e-6, 20e3, 10e-6
    degeneration = 1 + gm * resistance
    threshold = math.sqrt(2) * stirail_model.pelgrom_sigma(4.5e-9, 100e-6, 5e-6)
    factor = math.sqrt(2) * stirail_model.pelgrom_sigma(4e-9, 100e-6, 5e-6)
    body = geometry["xres_top_in"]
    spread = math.sqrt(2) * records.resistor_sigma(records.RPPD_SHEET, records.RPPD_BIAS, body["w"], body["l"])
    expected = math.sqrt((gm / degeneration * threshold) ** 2 + (current * factor / degeneration) ** 2
                         + (current * spread * gm * resistance / degeneration) ** 2) / 16e-6
    assert terms["top sources"] == pytest.approx(expected)


def test_pair_threshold_carries_sqrt_two():
    single = stirail_model.pelgrom_sigma(7e-9, 3.4e-6, 12e-6)
    assert records.pair_sigma(7e-9, 3.4e-6, 12e-6) == pytest.approx(math.sqrt(2) * single)


def test_referred_sigma_carries_the_noise_gain():
    assert records.referred_sigma(1e-3, 0.0, VDD, VREF) == pytest.approx(1.05e-3)
    assert records.referred_sigma(0.0, 0.01, 3.6, VREF) == pytest.approx(0.01 * 2.1 / 21)


def devices_table(path, out_mid=1.5):
    names, values = ["time", "v(vdd_node)"], [40e-6, VDD]
    for copy in records.COPIES:
        names += [f"v(out_{copy})", f"v(xch_{copy}.ref)", f"v(xch_{copy}.inp)", f"v(xch_{copy}.inn)"]
        values += [out_mid if copy == "mid" else 1.5, 1.5, 1.0, 1.0]
        for node in ("top_res_in", "top_res_out"):
            names.append(records.node_column(copy, node))
            values.append(VDD - 0.25)
        for node in ("mirror_res_in", "mirror_res_out"):
            names.append(records.node_column(copy, node))
            values.append(0.15)
        for device, model in (("xn_inp", "sg13_hv_nmos"), ("xn_inn", "sg13_hv_nmos"), ("xp_inp", "sg13_hv_pmos"),
                              ("xp_inn", "sg13_hv_pmos"), ("xtop_in", "sg13_hv_pmos"), ("xtop_out", "sg13_hv_pmos"),
                              ("xmirror_in", "sg13_hv_nmos"), ("xmirror_out", "sg13_hv_nmos")):
            for quantity, value in (("gm", 8e-6), ("gds", 1e-8), ("ids", -12.5e-6)):
                names.append(records.device_column(copy, device, model, quantity))
                values.append(value)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in values) + "\n")
    return path


def test_source_resistance_from_the_operating_point(tmp_path):
    table = records.read_table(str(devices_table(tmp_path / "core_devices.dat")))
    points = records.operating_points(table, records.core_geometry())
    assert points["mid"]["xtop_in"]["r"] == pytest.approx(0.25 / 12.5e-6)
    assert points["c0"]["xmirror_out"]["r"] == pytest.approx(0.15 / 12.5e-6)
    assert points["vdd"]["xn_inp"]["id"] == pytest.approx(12.5e-6)


def test_dead_copy_in_the_devices_run_fails(tmp_path):
    table = records.read_table(str(devices_table(tmp_path / "core_devices.dat", out_mid=0.1)))
    with pytest.raises(RecordError, match="copy mid"):
        records.operating_points(table, records.core_geometry())


def offset_samples(folder, count=3, broken=None):
    for sample in range(1, count + 1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        text = f"vos_mid_mv = {0.1 * sample}\n"
        if sample != broken:
            text += f"vos_vdd_mv = {-0.2 * sample}\n"
        (run / "post.log").write_text(text)
    return folder


def test_transistor_offsets_in_sample_order(tmp_path):
    values = records.transistor_offsets(str(offset_samples(tmp_path, count=11)))
    assert values["mid"][:3] == pytest.approx([0.1, 0.2, 0.3])
    assert values["vdd"][10] == pytest.approx(-2.2)


def test_sample_without_a_figure_fails(tmp_path):
    with pytest.raises(RecordError, match="vos_vdd_mv"):
        records.transistor_offsets(str(offset_samples(tmp_path, broken=2)))


def test_no_samples_fail(tmp_path):
    with pytest.raises(RecordError, match="no mismatch samples"):
        records.transistor_offsets(str(tmp_path))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_step_direction_picks_the_current():
    assert stirail_model.slew_rate(0.5, 4e-6, 1e-6, 1e-12) == pytest.approx(4e6)
    assert stirail_model.slew_rate(-0.5, 4e-6, 1e-6, 1e-12) == pytest.approx(1e6)


def test_off_time_grid():
    grid = records.off_times()
    assert grid[0] == pytest.approx(0.2e-6) and grid[-1] == pytest.approx(100e-6)
    assert len(grid) == 28
    assert np.allclose(np.diff(np.log10(grid)), np.log10(500) / 27)


def repeat_table(path, tau=1e-6, decay=1.1e-6, dead=None):
    """Four copies whose OUT decays while off and relaxes with tau after their second edge."""
    step = 0.05e-6
    times = [index * step for index in range(int(round(105.2e-6 / step)) + 1)]
    names, columns = ["time"], [times]
    for off_time in records.OFF_TIMES:
        copy = records.copy_name(off_time)
        second = 35e-6 + off_time
        drive = [VDD if 5e-6 <= time < 35e-6 or time >= second else 0.0 for time in times]
        out = []
        for time in times:
            if time < 35e-6:
                out.append(0.3 + 2.0 * (time >= 5e-6))
            elif time < second:
                out.append(REST + (2.3 - REST) * math.exp(-(time - 35e-6) / decay))
            else:
                start = REST + (2.3 - REST) * math.exp(-off_time / decay)
                out.append(2.3 - (2.3 - start) * math.exp(-(time - second) / tau))
        if copy == dead:
            out = [0.05] * len(times)
        names += [f"v(en_{copy})", f"v(out_{copy})", f"v(xch_{copy}.ref)", f"v(xch_{copy}.inp)",
                  f"v(xch_{copy}.inn)"]
        columns += [drive, out, [1.5] * len(times), [REST + 0.04] * len(times), [REST] * len(times)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_repeat_settle_after_the_second_edge(tmp_path):
    table = records.read_table(str(repeat_table(tmp_path / "enable_repeat.dat")))
    for off_time in records.OFF_TIMES:
        start = REST + (2.3 - REST) * math.exp(-off_time / 1.1e-6)
        expected = math.log((2.3 - start) / (0.01 * 2.3))
        assert records.repeat_settle_us(table, off_time) == pytest.approx(expected, abs=0.06)


def test_dead_copy_after_the_second_edge_reads_the_window(tmp_path):
    table = records.read_table(str(repeat_table(tmp_path / "enable_repeat.dat", dead="off3")))
    assert records.repeat_settle_us(table, 3e-6) == 40.0
