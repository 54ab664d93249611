# ==============================================================================
# test_lef.py    Known layouts for the LEF abstract generator
# ==============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from gds_cases import write_gds

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "lef.py")


# ------------------------------------------------------------------------------
# Layers, typed again from the kit's layer map and technology LEF
# ------------------------------------------------------------------------------

METAL1, METAL1_PIN = (8, 0), (8, 2)
METAL2             = (10, 0)
METAL3, METAL3_PIN = (30, 0), (30, 2)
METAL4, METAL4_PIN = (50, 0), (50, 2)
METAL5             = (67, 0)
TOPMETAL1          = (126, 0)
VIA3               = (49, 0)

NAMES = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4",
         67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}

# pin clearance in layout/lef.py
GAP = 0.5


# ------------------------------------------------------------------------------
# Layout writing and LEF reading
# ------------------------------------------------------------------------------



def run(gds, cell, ports, output=None):
    command = [sys.executable, SCRIPT, str(gds), cell, "--ports", *ports]
    if output is not None:
        command += ["-o", str(output)]
    return subprocess.run(command, capture_output=True, text=True)


def parse(text):
    lef = {"pins": {}, "obs": {}, "direction": {}, "use": {}}
    target, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0] == "#":
            continue
        key = words[0]
        if key == "SIZE":
            lef["size"] = (float(words[1]), float(words[3]))
        elif key == "ORIGIN":
            lef["origin"] = (float(words[1]), float(words[2]))
        elif key == "FOREIGN":
            lef["foreign"] = (float(words[2]), float(words[3]))
        elif key == "PIN":
            target = lef["pins"].setdefault(words[1], {})
            pin = words[1]
        elif key == "DIRECTION":
            lef["direction"][pin] = words[1]
        elif key == "USE":
            lef["use"][pin] = words[1]
        elif key == "OBS":
            target = lef["obs"]
        elif key == "LAYER":
            layer = words[1]
            target.setdefault(layer, [])
        elif key == "RECT":
            target[layer].append(tuple(float(value) for value in words[1:5]))
    return lef


def region(boxes, shift=(0.0, 0.0)):
    result = db.Region()
    for left, bottom, right, top in boxes:
        result.insert(db.Box(round((left + shift[0]) * 1000), round((bottom + shift[1]) * 1000),
                             round((right + shift[0]) * 1000), round((top + shift[1]) * 1000)))
    return result.merged()


def generate(tmp_path, cells, cell, ports):
    gds = write_gds(tmp_path / "test.gds", cells)
    result = run(gds, cell, ports, tmp_path / "test.lef")
    assert result.returncode == 0, result.stderr
    return parse((tmp_path / "test.lef").read_text())


# ------------------------------------------------------------------------------
# Pins, size and origin
# ------------------------------------------------------------------------------

def test_box_pin_gives_exact_rect_and_size(tmp_path):
    cells = {"block": {
        METAL4:     [(0, 0, 10, 20)],
        METAL4_PIN: [(0, 0, 1, 2)],
        METAL3:     [(2, 3, 9.5, 19.5)],
        METAL3_PIN: [(2, 3, 3, 4.5)],
        "labels":   [(METAL4_PIN, "OUT", 0.5, 1), (METAL3_PIN, "VSS", 2.5, 3.75)],
    }}
    lef = generate(tmp_path, cells, "block", ["OUT", "VSS"])
    assert lef["size"] == (10.0, 20.0)
    assert lef["origin"] == (0.0, 0.0)
    assert lef["pins"]["OUT"] == {"Metal4": [(0.0, 0.0, 1.0, 2.0)]}
    assert lef["pins"]["VSS"] == {"Metal3": [(2.0, 3.0, 3.0, 4.5)]}
    assert (lef["direction"]["OUT"], lef["use"]["OUT"]) == ("OUTPUT", "SIGNAL")
    assert (lef["direction"]["VSS"], lef["use"]["VSS"]) == ("INOUT", "GROUND")


def test_directions_and_uses_of_the_macro_ports(tmp_path):
    ports = ["VDD", "VSS", "INP", "INN", "REF", "OUT", "EN"]
    cells = {"block": {
        METAL4:     [(2 * index, 0, 2 * index + 1, 5) for index in range(len(ports))],
        METAL4_PIN: [(2 * index, 0, 2 * index + 1, 1) for index in range(len(ports))],
        "labels":   [(METAL4_PIN, port, 2 * index + 0.5, 0.5) for index, port in enumerate(ports)],
    }}
    lef = generate(tmp_path, cells, "block", ports)
    assert lef["direction"] == {"VDD": "INOUT", "VSS": "INOUT", "INP": "INPUT", "INN": "INPUT",
                                "REF": "INPUT", "OUT": "OUTPUT", "EN": "INPUT"}
    assert lef["use"] == {"VDD": "POWER", "VSS": "GROUND", "INP": "SIGNAL", "INN": "SIGNAL",
                          "REF": "SIGNAL", "OUT": "SIGNAL", "EN": "SIGNAL"}
    for index, port in enumerate(ports):
        assert lef["pins"][port] == {"Metal4": [(2.0 * index, 0.0, 2.0 * index + 1, 1.0)]}


def test_cell_off_the_origin_is_shifted(tmp_path):
    cells = {"block": {
        METAL1:     [(-3.15, 2.5, 4.85, 3.0)],
        METAL4:     [(-2.0, 2.6, -1.0, 10.5)],
        METAL4_PIN: [(-2.0, 9.5, -1.0, 10.5)],
        "labels":   [(METAL4_PIN, "EN", -1.5, 10.0)],
    }}
    lef = generate(tmp_path, cells, "block", ["EN"])
    assert lef["size"] == (8.0, 8.0)
    assert lef["origin"] == (0.0, 0.0)
    assert lef["foreign"] == (-3.15, 2.5)
    assert lef["pins"]["EN"] == {"Metal4": [(1.15, 7.0, 2.15, 8.0)]}
    for boxes in lef["obs"].values():
        for left, bottom, right, top in boxes:
            assert 0 <= left < right <= 8.0 and 0 <= bottom < top <= 8.0


PLACEMENT = """VERSION 5.8 ;
DESIGN placed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 100000 ) ;
COMPONENTS 1 ;
- part block + PLACED ( 20000 30000 ) N ;
END COMPONENTS
END DESIGN
"""


# KLayout's LEF/DEF reader, which merges macro GDS in the open flows, must
# place the GDS pin where the LEF pin lies.
def test_gds_placed_by_foreign_lands_on_the_lef_pin(tmp_path):
    cells = {"block": {
        METAL4:     [(-3.15, 2.5, 4.85, 10.5)],
        METAL4_PIN: [(-2.0, 9.5, -1.0, 10.5)],
        "labels":   [(METAL4_PIN, "EN", -1.5, 10.0)],
    }}
    lef = generate(tmp_path, cells, "block", ["EN"])
    (tmp_path / "placed.def").write_text(PLACEMENT)

    macro = db.Layout()
    macro.read(str(tmp_path / "test.gds"))
    config = db.LEFDEFReaderConfiguration()
    config.macro_resolution_mode = 0
    config.macro_layouts         = [macro]
    config.lef_files             = [str(tmp_path / "test.lef")]
    config.read_lef_with_def     = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    placed = db.Layout()
    placed.read(str(tmp_path / "placed.def"), options)

    pin = placed.find_layer(*METAL4_PIN)
    assert pin is not None
    boxes = []
    iterator = placed.top_cell().begin_shapes_rec(pin)
    while not iterator.at_end():
        if iterator.shape().is_box():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    left, bottom, right, top = lef["pins"]["EN"]["Metal4"][0]
    assert boxes == [db.DBox(20 + left, 30 + bottom, 20 + right, 30 + top)]


def test_pin_polygon_is_merged_from_its_boxes(tmp_path):
    cells = {"block": {
        METAL4:     [(0, 0, 6, 6)],
        METAL4_PIN: [(0, 0, 4, 1), (3, 0, 4, 3)],
        "labels":   [(METAL4_PIN, "REF", 1, 0.5)],
    }}
    lef = generate(tmp_path, cells, "block", ["REF"])
    pin = lef["pins"]["REF"]["Metal4"]
    assert region(pin).area() == region([(0, 0, 4, 1), (3, 0, 4, 3)]).area()
    assert (region(pin) ^ region([(0, 0, 4, 1), (3, 0, 4, 3)])).is_empty()


# ------------------------------------------------------------------------------
# Both orders of two pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ports", [["INP", "INN"], ["INN", "INP"]])
@pytest.mark.parametrize("flip", [False, True])
def test_two_pins_in_both_orders(tmp_path, ports, flip):
    pins   = [("INP", (0, 0, 1, 2)), ("INN", (5, 1, 7, 1.5))]
    if flip:
        pins.reverse()
    cells = {"block": {
        METAL4:     [box for _, box in pins],
        METAL4_PIN: [box for _, box in pins],
        METAL1:     [(0, 0, 7, 4)],
        "labels":   [(METAL4_PIN, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
                     for name, box in pins],
    }}
    lef = generate(tmp_path, cells, "block", ports)
    assert list(lef["pins"]) == ports
    assert lef["pins"]["INP"] == {"Metal4": [(0.0, 0.0, 1.0, 2.0)]}
    assert lef["pins"]["INN"] == {"Metal4": [(5.0, 1.0, 7.0, 1.5)]}


# ------------------------------------------------------------------------------
# Obstructions
# ------------------------------------------------------------------------------

def hierarchy():
    leaf = {
        METAL1:     [(0.0, 0.0, 0.3, 4.0), (0.8, 0.0, 1.1, 4.0), (0.0, 4.0, 1.1, 4.3)],
        METAL2:     [(0.2, 1.0, 6.0, 1.3)],
        METAL3:     [(5.0, 0.0, 5.4, 8.0)],
        METAL4:     [(2.0, 0.0, 2.3, 3.0)],
        METAL4_PIN: [(2.0, 0.0, 2.3, 3.0)],
        METAL1_PIN: [(0.4, 5.0, 0.7, 5.5)],
        "labels":   [(METAL4_PIN, "inner", 2.15, 1.5), (METAL4_PIN, "INP", 2.15, 2.5)],
    }
    top = {
        "place":     [("leaf", 0, 0), ("leaf", 20, 0), ("leaf", 40, 30)],
        METAL4:      [(10.0, 0.0, 10.5, 40.0), (11.2, 0.0, 11.5, 40.0), (30.0, 10.0, 30.4, 10.4)],
        METAL4_PIN:  [(10.0, 39.0, 10.5, 40.0)],
        METAL5:      [(0.0, 20.0, 50.0, 22.0), (0.0, 38.0, 50.0, 39.0),
                      (8.5, 30.0, 9.0, 40.0), (12.0, 30.0, 12.5, 40.0)],
        TOPMETAL1:   [(0.0, 25.0, 50.0, 29.0)],
        VIA3:        [(30.0, 10.0, 30.4, 10.4)],
        "labels":    [(METAL4_PIN, "INP", 10.25, 39.5)],
    }
    return {"top": top, "leaf": leaf}


def flat_metal(gds):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell("top")
    metal = {}
    for number, name in NAMES.items():
        shapes = db.Region()
        for datatype in (0, 2):
            index = layout.find_layer(number, datatype)
            if index is not None:
                shapes += db.Region(cell.begin_shapes_rec(index))
        if not shapes.is_empty():
            metal[name] = shapes
    return metal, cell.dbbox()


def test_obstructions_cover_every_metal_shape(tmp_path):
    gds = write_gds(tmp_path / "test.gds", hierarchy())
    result = run(gds, "top", ["INP"], tmp_path / "test.lef")
    assert result.returncode == 0, result.stderr
    lef = parse((tmp_path / "test.lef").read_text())
    metal, frame = flat_metal(gds)
    corner = (frame.left, frame.bottom)

    assert set(lef["obs"]) == set(metal)
    for name, shapes in metal.items():
        cover = region(lef["obs"][name] + lef["pins"]["INP"].get(name, []), corner)
        assert (shapes - cover).is_empty(), name
        for shape in shapes.each():
            assert (db.Region(shape) - cover).is_empty()

    # the subcell's pin shapes are metal, never a pin
    assert lef["pins"]["INP"] == {"Metal4": [(10.0, 39.0, 10.5, 40.0)]}
    assert "TopMetal2" not in lef["obs"]


def test_pin_stays_clear_of_obstruction_on_its_layer(tmp_path):
    lef = generate(tmp_path, hierarchy(), "top", ["INP"])
    pin     = region(lef["pins"]["INP"]["Metal4"])
    metal4  = region(lef["obs"]["Metal4"])
    ring    = pin.sized(round(GAP * 1000)) - pin
    drawn   = region([(10.0, 0.0, 10.5, 40.0), (11.2, 0.0, 11.5, 40.0)])

    assert (metal4 & pin).is_empty()
    assert ((metal4 & ring) - drawn).is_empty()
    assert not (ring - drawn - metal4).is_empty()

    # the pin is also open from the layer above
    metal5 = region(lef["obs"]["Metal5"])
    assert (metal5 & pin).is_empty()


def test_obstructions_stay_few_on_dense_metal(tmp_path):
    squares = [(0.5 * column, 0.5 * row, 0.5 * column + 0.2, 0.5 * row + 0.2)
               for column in range(60) for row in range(60)]
    cells = {"block": {
        METAL1:     squares,
        METAL2:     squares,
        METAL4:     [(40, 0, 41, 30)],
        METAL4_PIN: [(40, 29, 41, 30)],
        "labels":   [(METAL4_PIN, "OUT", 40.5, 29.5)],
    }}
    lef = generate(tmp_path, cells, "block", ["OUT"])
    assert 0 < len(lef["obs"]["Metal1"]) <= 4
    assert 0 < len(lef["obs"]["Metal2"]) <= 4
    assert region(lef["obs"]["Metal1"]).area() >= region(squares).area()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def single_pin(label="OUT", pin=True):
    return {"block": {
        METAL4:     [(0, 0, 2, 2)],
        METAL4_PIN: [(0, 0, 1, 1)] if pin else [],
        "labels":   [(METAL4_PIN, label, 0.5, 0.5)],
    }}


def expect_error(result, words):
    assert result.returncode != 0
    assert result.stderr.startswith("Error: ")
    assert words in result.stderr
    assert result.stdout == ""


def test_missing_gds_fails(tmp_path):
    expect_error(run(tmp_path / "absent.gds", "block", ["OUT"]), "no GDS file")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    expect_error(run(tmp_path / "garbled.gds", "block", ["OUT"]), "cannot read")


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "test.gds", single_pin())
    expect_error(run(gds, "other", ["OUT"]), "no cell other")


def test_empty_cell_fails(tmp_path):
    cells = single_pin()
    cells["empty"] = {}
    gds = write_gds(tmp_path / "test.gds", cells)
    expect_error(run(gds, "empty", ["OUT"]), "no shapes")


def test_label_without_pin_shape_fails(tmp_path):
    gds = write_gds(tmp_path / "test.gds", single_pin(pin=False))
    expect_error(run(gds, "block", ["OUT"]), "no Metal4 pin shape")


def test_label_beside_its_pin_shape_fails(tmp_path):
    cells = single_pin()
    cells["block"]["labels"] = [(METAL4_PIN, "OUT", 1.5, 1.5)]
    gds = write_gds(tmp_path / "test.gds", cells)
    expect_error(run(gds, "block", ["OUT"]), "no Metal4 pin shape")


def test_missing_port_fails(tmp_path):
    gds = write_gds(tmp_path / "test.gds", single_pin())
    expect_error(run(gds, "block", ["OUT", "EN"]), "no label for port EN")


def test_unexpected_label_fails(tmp_path):
    gds = write_gds(tmp_path / "test.gds", single_pin(label="OUTX"))
    expect_error(run(gds, "block", ["OUT"]), "label OUTX")


def test_one_shape_with_two_labels_fails(tmp_path):
    cells = single_pin()
    cells["block"]["labels"].append((METAL4_PIN, "EN", 0.8, 0.8))
    gds = write_gds(tmp_path / "test.gds", cells)
    expect_error(run(gds, "block", ["OUT", "EN"]), "labels")


def test_no_file_written_on_error(tmp_path):
    gds = write_gds(tmp_path / "test.gds", single_pin(pin=False))
    result = run(gds, "block", ["OUT"], tmp_path / "test.lef")
    assert result.returncode != 0
    assert not (tmp_path / "test.lef").exists()
