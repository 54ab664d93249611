# ==============================================================================
# test_rules.py    Known layouts for the latch-up and wide-space rules
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest

from gds_cases import write_gds

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2", "libs.tech", "klayout", "tech")


# ------------------------------------------------------------------------------
# Layers and rules, typed again from the kit's layer map and deck
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
IND       = (27, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# rule, layer, least space, wider than, run above, neighbour width
WIDE_RULES = [
    ("M1.e",   METAL1,    0.22,  0.30,  1.0, 0.20),
    ("M1.f",   METAL1,    0.60, 10.00, 10.0, 0.50),
    ("M2.e",   METAL2,    0.24,  0.39,  1.0, 0.20),
    ("M2.f",   METAL2,    0.60, 10.00, 10.0, 0.50),
    ("M3.e",   METAL3,    0.24,  0.39,  1.0, 0.20),
    ("M3.f",   METAL3,    0.60, 10.00, 10.0, 0.50),
    ("M4.e",   METAL4,    0.24,  0.39,  1.0, 0.20),
    ("M4.f",   METAL4,    0.60, 10.00, 10.0, 0.50),
    ("M5.e",   METAL5,    0.24,  0.39,  1.0, 0.20),
    ("M5.f",   METAL5,    0.60, 10.00, 10.0, 0.50),
    ("TM2.bR", TOPMETAL2, 5.00,  5.00, 50.0, 2.00),
]

RULE_NAMES = ["LU.b"] + [rule[0] for rule in WIDE_RULES]
RULE_IDS   = [rule[0] for rule in WIDE_RULES]


# ------------------------------------------------------------------------------
# Layout writing
# ------------------------------------------------------------------------------



def combine(*parts):
    shapes = {}
    for part in parts:
        for spec, boxes in part.items():
            shapes.setdefault(spec, []).extend(boxes)
    return shapes


def shift(part, dx, dy):
    return {spec: [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in boxes]
            for spec, boxes in part.items()}


# N+ Activ with a substrate tie 3 um away
def device():
    return {ACTIV: [(0, 0, 2, 1), (5, 0, 6, 1)], PSD: [(4.8, -0.2, 6.2, 1.2)]}


# one narrow line on every metal
def wires():
    return {spec: [(0, 5 + 3 * index, 20, 7 + 3 * index)]
            for index, spec in enumerate([METAL1, METAL2, METAL3, METAL4, METAL5,
                                          TOPMETAL1, TOPMETAL2])}


# a line of the given width and run, with a longer neighbour beside it
def pair(spec, width, space, run, neighbour, x=100.0, y=0.0):
    left = x + width + space
    return {spec: [(x, y, x + width, y + run),
                   (left, y - 1, left + neighbour, y + run + 1)]}


def run_rules(path, *args):
    result = subprocess.run([sys.executable, SCRIPT, path, *args],
                            capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    counts = {name: int(count)
              for name, count in re.findall(r"^(\S+)\s+= (\d+)", result.stdout, re.M)}
    return result.returncode, counts, lines[-1] if lines else ""


def expect(path, violated, *args):
    code, counts, last = run_rules(path, *args)
    assert list(counts) == RULE_NAMES
    assert counts == {name: violated.get(name, 0) for name in RULE_NAMES}
    if any(violated.values()):
        assert (code, last.split()[:2]) == (1, ["RULES", "FAIL"])
    else:
        assert (code, last.split()[:2]) == (0, ["RULES", "PASS"])


def expect_error(path, reason, *args):
    code, counts, last = run_rules(path, *args)
    assert code == 2
    assert counts == {}
    assert last.startswith("RULES ERROR") and reason in last


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    parts = [device(), wires(),

             # P+ device and N+ well tie inside NWell, no substrate tie needed
             {NWELL: [(-40, 40, 0, 60)], ACTIV: [(-30, 45, -28, 46), (-10, 45, -9, 46)],
              PSD: [(-31, 44, -27, 47)]}]
    for index, (name, spec, space, width, run, neighbour) in enumerate(WIDE_RULES):
        parts.append(pair(spec, width + 1, space + 0.01, run + 5, neighbour,
                          x=100 + 30 * index))
    expect(write_gds(tmp_path / "clean.gds", {"top": combine(*parts)}), {})


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def lone_nplus(tie_x, tie_y):
    return combine({ACTIV: [(0, 0, 1, 1), (tie_x, tie_y, tie_x + 1, tie_y + 1)],
                    PSD: [(tie_x, tie_y, tie_x + 1, tie_y + 1)]}, wires())


@pytest.mark.parametrize("distance, violated", [(20.1, 1), (19.9, 0)])
def test_tie_beside(tmp_path, distance, violated):
    path = write_gds(tmp_path / "beside.gds", {"top": lone_nplus(distance, 0)})
    expect(path, {"LU.b": violated})


# The far N+ corner sees the tie corner at 30 degrees, where a square or
# octagonal growth of the tie would reach beyond 20 um.
@pytest.mark.parametrize("distance, violated", [(20.1, 1), (19.9, 0)])
def test_tie_at_an_angle(tmp_path, distance, violated):
    x = round(distance * math.cos(math.radians(30)), 3)
    y = round(distance * math.sin(math.radians(30)), 3)
    path = write_gds(tmp_path / "angle.gds", {"top": lone_nplus(x, y)})
    expect(path, {"LU.b": violated})


def test_far_end_of_long_strip_fails(tmp_path):
    shapes = combine({ACTIV: [(0, 0, 45, 1), (-2, 0, -1, 1)], PSD: [(-2, 0, -1, 1)]},
                     wires())
    expect(write_gds(tmp_path / "strip.gds", {"top": shapes}), {"LU.b": 1})


def test_strip_between_two_ties_passes(tmp_path):
    shapes = combine({ACTIV: [(0, 0, 36, 1), (-2, 0, -1, 1), (37, 0, 38, 1)],
                      PSD: [(-2, 0, -1, 1), (37, 0, 38, 1)]}, wires())
    expect(write_gds(tmp_path / "strip.gds", {"top": shapes}), {})


def test_pplus_inside_nwell_is_no_tie(tmp_path):
    shapes = combine({ACTIV: [(0, 0, 1, 1), (5, 0, 6, 1)], PSD: [(5, 0, 6, 1)],
                      NWELL: [(4, -1, 7, 2)]}, wires())
    expect(write_gds(tmp_path / "nwell_pplus.gds", {"top": shapes}), {"LU.b": 1})


def test_nplus_inside_nwell_and_under_nsd_block_is_not_checked(tmp_path):
    far = {ACTIV: [(100, 0, 101, 1), (0, 100, 1, 101)], NWELL: [(99, -1, 102, 2)],
           NSD_BLOCK: [(-1, 99, 2, 102)]}
    shapes = combine(device(), far, wires())
    expect(write_gds(tmp_path / "unchecked.gds", {"top": shapes}), {})


def test_two_far_areas_count_two(tmp_path):
    far = {ACTIV: [(100, 0, 101, 1), (0, 100, 1, 101)]}
    shapes = combine(device(), far, wires())
    expect(write_gds(tmp_path / "two.gds", {"top": shapes}), {"LU.b": 2})


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_layout(tmp_path, spec, width, space, run, neighbour):
    shapes = combine(device(), wires(), pair(spec, width, space, run, neighbour))
    return write_gds(tmp_path / "wide.gds", {"top": shapes})


@pytest.mark.parametrize("step, violated", [(-0.01, 1), (0.01, 0)])
@pytest.mark.parametrize("rule", WIDE_RULES, ids=RULE_IDS)
def test_space(tmp_path, rule, step, violated):
    name, spec, space, width, run, neighbour = rule
    path = wide_layout(tmp_path, spec, width + 1, space + step, run + 5, neighbour)
    expect(path, {name: violated})


@pytest.mark.parametrize("step, violated", [(0.01, 1), (-0.01, 0)])
@pytest.mark.parametrize("rule", WIDE_RULES, ids=RULE_IDS)
def test_width(tmp_path, rule, step, violated):
    name, spec, space, width, run, neighbour = rule
    path = wide_layout(tmp_path, spec, width + step, space - 0.01, run + 5, neighbour)
    expect(path, {name: violated})


@pytest.mark.parametrize("step, violated", [(0.01, 1), (0.0, 0), (-0.01, 0)])
@pytest.mark.parametrize("rule", WIDE_RULES, ids=RULE_IDS)
def test_run(tmp_path, rule, step, violated):
    name, spec, space, width, run, neighbour = rule
    path = wide_layout(tmp_path, spec, width + 1, space - 0.01, run + step, neighbour)
    expect(path, {name: violated})


# Two wide lines shield each other in a plain separation check.
@pytest.mark.parametrize("rule", WIDE_RULES, ids=RULE_IDS)
def test_two_wide_lines_count_one(tmp_path, rule):
    name, spec, space, width, run, neighbour = rule
    path = wide_layout(tmp_path, spec, width + 1, space - 0.01, run + 5, width + 1)
    expect(path, {name: 1})


def test_two_gaps_count_two(tmp_path):
    shapes = combine(device(), wires(), pair(METAL1, 1.0, 0.2, 5.0, 0.2),
                     pair(METAL1, 1.0, 0.2, 5.0, 0.2, y=50))
    expect(write_gds(tmp_path / "gaps.gds", {"top": shapes}), {"M1.e": 2})


def test_topmetal2_inside_ind_is_not_checked(tmp_path):
    shapes = combine(device(), wires(), pair(TOPMETAL2, 6, 4.9, 55, 2),
                     {IND: [(90, -10, 130, 70)]})
    expect(write_gds(tmp_path / "ind.gds", {"top": shapes}), {})


def test_shapes_of_placed_cells_count(tmp_path):
    cells = {"line": pair(METAL2, 1.0, 0.2, 5.0, 0.2, x=0),
             "top": combine(device(), wires(), {"place": [("line", 100, 0), ("line", 100, 50)]})}
    expect(write_gds(tmp_path / "placed.gds", cells), {"M2.e": 2})


# ------------------------------------------------------------------------------
# Cell choice
# ------------------------------------------------------------------------------

def two_tops(tmp_path):
    good = combine(device(), wires())
    bad  = combine(good, pair(METAL3, 1.0, 0.2, 5.0, 0.2))
    return write_gds(tmp_path / "tops.gds", {"good": good, "bad": bad})


def test_named_cell_is_measured(tmp_path):
    path = two_tops(tmp_path)
    expect(path, {}, "good")
    expect(path, {"M3.e": 1}, "bad")


def test_two_top_cells_without_a_name_fail(tmp_path):
    expect_error(two_tops(tmp_path), "2 top cells")


def test_missing_cell_fails(tmp_path):
    expect_error(two_tops(tmp_path), "no cell nocell", "nocell")


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    expect_error(str(tmp_path / "absent.gds"), "no GDS file")


@pytest.mark.parametrize("content", [b"", b"not a stream file\n", bytes(range(256)) * 8],
                         ids=["empty", "text", "binary"])
def test_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    expect_error(str(path), "cannot read")


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", {"top": combine(device(), wires())})
    data = open(path, "rb").read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    expect_error(str(cut), "cannot read")


def test_no_nplus_fails(tmp_path):
    shapes = combine(wires(), {ACTIV: [(0, 0, 1, 1)], NWELL: [(-1, -1, 2, 2)]})
    expect_error(write_gds(tmp_path / "no_nplus.gds", {"top": shapes}), "no N+")


def test_ties_without_nplus_pass(tmp_path):
    shapes = combine(wires(), {ACTIV: [(0, 0, 1, 1)], PSD: [(-1, -1, 2, 2)]})
    expect(write_gds(tmp_path / "ties_only.gds", {"top": shapes}), {})


def test_no_metal_fails(tmp_path):
    expect_error(write_gds(tmp_path / "no_metal.gds", {"top": device()}), "no metal")


def test_wrong_arguments_fail():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert result.returncode == 2 and "RULES ERROR" in result.stdout


# ------------------------------------------------------------------------------
# Script against the kit's own files
# ------------------------------------------------------------------------------

def test_layers_match_kit_layer_map():
    tree = ElementTree.parse(os.path.join(KLAYOUT_TECH, "sg13g2.lyp"))
    sources = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))
    assert {"Activ.drawing":     rules.ACTIV,
            "pSD.drawing":       rules.PSD,
            "nSD.block":         rules.NSD_BLOCK,
            "NWell.drawing":     rules.NWELL,
            "IND.drawing":       rules.IND,
            "Metal1.drawing":    rules.METAL1,
            "Metal2.drawing":    rules.METAL2,
            "Metal3.drawing":    rules.METAL3,
            "Metal4.drawing":    rules.METAL4,
            "Metal5.drawing":    rules.METAL5,
            "TopMetal1.drawing": rules.TOPMETAL1,
            "TopMetal2.drawing": rules.TOPMETAL2}.items() <= sources.items()


def test_values_match_kit_deck():
    path = os.path.join(KLAYOUT_TECH, "drc", "rule_decks", "sg13g2_tech_default.json")
    values = json.load(open(path))["drc_rules"]
    assert rules.LU_B == values["LU_b"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for name, _, space, width, run in rules.WIDE_SPACE:
        key = keys.get(name, "Mn_" + name[-1])
        assert (space, width, run) == (values[key], values[key + "_w"], values[key + "_cr"])
