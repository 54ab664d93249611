# ==============================================================================
# test_corner_offset.py    Known answers for the corner offset record
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "model", "corner_offset.py")
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import corner_offset   # noqa: E402

from common import MeasureError   # noqa: E402


def probe(copy, device, kind, quantity):
    return f"@n.xch_{copy}.xdut.xamp.xcore.{device}.nsg13_hv_{kind}[{quantity}]"


def pair_table(first, second, copy="vdd", kind="nmos", devices=("xn_inp", "xn_inn")):
    """One-row table with (vds, vdss) of the two devices of a pair."""
    table = {}
    for device, (vds, vdss) in zip(devices, (first, second)):
        table[probe(copy, device, kind, "vds")] = [0.0, vds]
        table[probe(copy, device, kind, "vdss")] = [0.0, vdss]
    return table


@pytest.mark.parametrize("first, second", [((1.10, 0.62), (0.90, 0.63)), ((0.90, 0.63), (1.10, 0.62))])
def test_headroom_takes_the_least_margin_in_either_order(first, second):
    vds, vdss, margin = corner_offset.headroom(pair_table(first, second), "vdd", ("xn_inp", "xn_inn"), "nmos")
    assert (vds, vdss) == (pytest.approx(0.90), pytest.approx(0.63))
    assert margin == pytest.approx(0.27)


def test_headroom_reads_magnitudes_of_a_pmos_pair():
    table = pair_table((-0.30, -0.19), (-0.32, -0.19), kind="pmos", devices=("xtop_in", "xtop_out"))
    assert corner_offset.headroom(table, "vdd", ("xtop_in", "xtop_out"), "pmos") == \
        (pytest.approx(0.30), pytest.approx(0.19), pytest.approx(0.11))


def test_headroom_of_a_missing_device_fails():
    table = pair_table((1.0, 0.5), (1.0, 0.5))
    del table[probe("vdd", "xn_inn", "nmos", "vdss")]
    with pytest.raises(MeasureError):
        corner_offset.headroom(table, "vdd", ("xn_inp", "xn_inn"), "nmos")


def test_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "Error:" in result.stdout


def write_cells(tmp_path, text):
    folder = tmp_path / "spec" / "core_devices" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)
    return str(tmp_path)


def test_geometry_comes_from_the_simulated_schematic(tmp_path):
    with open(os.path.join(ROOT, "blocks", "stirail_core.spice")) as handle:
        core = handle.read().replace("w=100u      l=5u        ng=10", "w=25u       l=2.5u      ng=5")
    bias = ".subckt stirail_bias VDD VSS\nxtop_in a b c VDD sg13_hv_pmos w=1u l=1u\n.ends stirail_bias\n"
    geometry = corner_offset.run_geometry(write_cells(tmp_path, core + bias), "tt")
    assert geometry["xtop_in"]["w"] == pytest.approx(25e-6)
    assert geometry["xtop_in"]["l"] == pytest.approx(2.5e-6)


def test_geometry_without_the_core_fails(tmp_path):
    folder = write_cells(tmp_path, ".subckt stirail_bias VDD VSS\n.ends stirail_bias\n")
    with pytest.raises(corner_offset.RecordError):
        corner_offset.run_geometry(folder, "tt")
