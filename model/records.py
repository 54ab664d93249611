# ==============================================================================
# records.py    Model records: bandwidth, offset, settling and CMRR
# ==============================================================================

import argparse
import csv
import glob
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import enable as enable_measure                                              # noqa: E402
import reject as reject_measure                                              # noqa: E402
from common import (MeasureError, column, emit, ideal_out, is_live, read_table, sample_figures,  # noqa: E402
                    value_at)
from stirail_model import (MEDIAN_NORMAL, Channel, ModelError, channel_cmrr_at_sigma,  # noqa: E402
                           degenerated_gm, enable_settling, input_offset, pelgrom_sigma,
                           ratio_mismatch_sigma, slew_rate)

RECORDS   = os.path.join(ROOT, "build", "records")
CORE      = os.path.join(ROOT, "blocks", "stirail_core.spice")
CORNERS   = ("tt", "ss_cold", "ff_hot")
SEED      = 1

VCM_STEP  = 0.05
SAMPLES   = 1000
COPIES    = ("c0", "mid", "vdd")

OFF_TIMES      = (1e-6, 3e-6, 10e-6, 30e-6)
OFF_RANGE      = (0.2e-6, 100e-6)
OFF_PER_DECADE = 10

PARAMETERS = ("vdd", "vref", "sweep_vcm", "sweep_gm", "gm_mid", "crossover_hz", "crossover_gain",
              "crossover_lag", "a0_mid", "gm2", "r_out", "c_out", "beta", "beta_plus", "slew_push",
              "slew_pull", "t_start", "out_start", "out_final")

# ------------------------------------------------------------------------------
# Kit mismatch, one sigma
# ------------------------------------------------------------------------------
# Threshold and current factor in V m and m (7 mV um is 7e-9 V m). The kit's
# model files draw each device on its own, so a pair's difference carries
# sqrt(2) times the coefficient over sqrt(W L), and the model follows the
# kit. The kit's 3 nm width and length errors of each MOS device are left
# out, because they depend on how the layout splits the fingers.

THRESHOLD      = {"sg13_hv_nmos": 7e-9, "sg13_hv_pmos": 4.5e-9}
CURRENT_FACTOR = {"sg13_hv_nmos": 5e-9, "sg13_hv_pmos": 4e-9}

RSIL_SHEET     = 1.2e-8
RSIL_WIDTH     = 0.5e-6
RSIL_LENGTH    = 370e-6
RSIL_BIAS      = 0.01e-6
RPPD_SHEET     = 1.5e-8
RPPD_BIAS      = 0.006e-6
RPPD_OHM_SQ    = 260.0

# absolute width and length sigma of a resistor, 0.01 um^1.5 over sqrt of the other side
RESISTOR_EDGE  = 1e-11

NETWORK        = os.path.join(ROOT, "blocks", "stirail_rnet.spice")

# matched pairs of the core, their source resistors and the rail behind them
PAIRS = (
    ("n pair",        ("xn_inp", "xn_inn"),          None,                                None),
    ("p pair",        ("xp_inp", "xp_inn"),          None,                                None),
    ("top sources",   ("xtop_in", "xtop_out"),       ("xres_top_in", "xres_top_out"),     "vdd"),
    ("bottom mirror", ("xmirror_in", "xmirror_out"), ("xres_mirror_in", "xres_mirror_out"), "vss"),
)

# cascodes, left out, and the pair whose output conductance they act through
LEFT_OUT = (
    ("p cascodes",    ("xcas_p_in", "xcas_p_out"),   "top sources"),
    ("n cascodes",    ("xcas_n_in", "xcas_n_out"),   "bottom mirror"),
)

SOURCE_NODES = {"xtop_in": "top_res_in", "xtop_out": "top_res_out",
                "xmirror_in": "mirror_res_in", "xmirror_out": "mirror_res_out"}


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def parameters_path(records, corner):
    return os.path.join(records, "model", "spec", "model", corner, "model_parameters.json")


def load_parameters(path):
    """model_parameters.json of one corner, with every parameter the channel needs."""
    if not os.path.isfile(path):
        raise RecordError(f"missing {path}; run the model bench first (make record-model)")
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, UnicodeDecodeError, ValueError) as problem:
        raise RecordError(f"{path} is unreadable: {problem}")
    if not isinstance(parameters, dict):
        raise RecordError(f"{path} holds no parameter table")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    for name in PARAMETERS:
        values = parameters[name] if name in ("sweep_vcm", "sweep_gm") else [parameters[name]]
        if not isinstance(values, list) or not values or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                for value in values):
            raise RecordError(f"{path}: {name} is not a finite number")
    return parameters


def figure(parameters, name, path):
    figures = parameters.get("figures")
    if not isinstance(figures, dict) or not isinstance(figures.get(name), (int, float)):
        raise RecordError(f"{path} lacks the figure {name}")
    return float(figures[name])


# ------------------------------------------------------------------------------
# Record 1: bandwidth against common mode
# ------------------------------------------------------------------------------

def common_modes(vdd, step=VCM_STEP):
    """0 to VDD in steps, the last point at VDD exactly."""
    count = math.ceil(vdd / step - 1e-9)
    return [min(round(index * step, 9), vdd) for index in range(count + 1)]


def bandwidth_curve(channel, vdd):
    modes = common_modes(vdd)
    return modes, [channel.bandwidth_hz(vcm) / 1e3 for vcm in modes]


def flatness(modes, bandwidths):
    """Least and greatest bandwidth, the common modes where they occur, and their ratio."""
    low, high = int(np.argmin(bandwidths)), int(np.argmax(bandwidths))
    return bandwidths[low], modes[low], bandwidths[high], modes[high], bandwidths[high] / bandwidths[low]


def record_bandwidth(records):
    model_rows, transistor_rows, summary = [], [], []
    for corner in CORNERS:
        path = parameters_path(records, corner)
        parameters = load_parameters(path)
        vdd = parameters["vdd"]
        modes, bandwidths = bandwidth_curve(Channel.from_parameters(parameters), vdd)
        model_rows += [(corner, f"{vcm:.3f}", f"{bw:.4f}") for vcm, bw in zip(modes, bandwidths)]
        for vcm, name in ((0.0, "cm0"), (vdd / 2, "mid"), (vdd, "vdd")):
            measured = figure(parameters, f"transistor_bw_{name}_khz", path)
            transistor_rows.append((corner, f"{vcm:.3f}", f"{measured:.4f}"))
        summary.append((corner,) + flatness(modes, bandwidths))

    write_csv(os.path.join(records, "bandwidth.csv"), ("corner", "vcm_v", "model_bw_khz"), model_rows)
    write_csv(os.path.join(records, "bandwidth_transistors.csv"), ("corner", "vcm_v", "transistor_bw_khz"),
              transistor_rows)

    print("Model closed-loop bandwidth from 0 to VDD in 50 mV steps")
    print(f"{'corner':<9}{'least kHz':>11}{'at V':>8}{'greatest kHz':>14}{'at V':>8}{'flatness':>10}")
    for corner, least, at_least, greatest, at_greatest, ratio in summary:
        print(f"{corner:<9}{least:>11.2f}{at_least:>8.2f}{greatest:>14.2f}{at_greatest:>8.2f}{ratio:>10.4f}")


# ------------------------------------------------------------------------------
# Core geometry
# ------------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise RecordError(f"unreadable number {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def core_geometry(path=CORE):
    """Model, w (total over the fingers), l and ng of each device of the core schematic."""
    with open(path) as handle:
        return geometry_of(handle.read().splitlines(), path)


def geometry_of(lines, source):
    """core_geometry of the netlist lines of one stirail_core, read from source."""
    devices = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields if field in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")), None)
        if model is None:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        devices[fields[0]] = {"model": model, "w": spice_number(values["w"]), "l": spice_number(values["l"]),
                              "ng": int(values.get("ng", "1"))}
    for _, pair, resistors, _ in PAIRS:
        for name in pair + (resistors or ()):
            if name not in devices:
                raise RecordError(f"{source} has no device {name}")
    return devices


# ------------------------------------------------------------------------------
# Core devices at the operating point
# ------------------------------------------------------------------------------

def device_column(copy, device, model, quantity):
    return f"@n.xch_{copy}.xdut.xamp.xcore.{device}.n{model}[{quantity}]"


def node_column(copy, node):
    return f"v(xch_{copy}.xdut.xamp.xcore.{node})"


def operating_points(table, geometry):
    """gm, gds, id and source resistance of every probed device, from the last row, per copy.

    A copy whose OUT lies more than 48 mV from REF + 20 vsense is dead.
    """
    vdd = column(table, "v(vdd_node)")[-1]
    points = {}
    for copy in COPIES:
        pins = [column(table, name)[-1] for name in
                (f"v(out_{copy})", f"v(xch_{copy}.ref)", f"v(xch_{copy}.inp)", f"v(xch_{copy}.inn)")]
        if not is_live(*pins):
            raise RecordError(f"copy {copy}: OUT at {pins[0]:.4f} V, expected {ideal_out(*pins[1:]):.4f} V")
        points[copy] = {}
        for _, pair, resistors, rail in PAIRS:
            for device in pair:
                model = geometry[device]["model"]
                gm, gds, ids = (column(table, device_column(copy, device, model, quantity))[-1]
                                for quantity in ("gm", "gds", "ids"))
                resistance = 0.0
                if resistors:
                    source = column(table, node_column(copy, SOURCE_NODES[device]))[-1]
                    drop = vdd - source if rail == "vdd" else source
                    if abs(ids) <= 0:
                        raise RecordError(f"copy {copy}: {device} carries no current")
                    resistance = drop / abs(ids)
                # an off device can read a gm of -1e-15 S
                points[copy][device] = {"gm": max(gm, 0.0), "gds": gds, "id": abs(ids), "r": resistance}
    return points


def record_devices(folder):
    """Figures of the core_devices bench: gm, gds, id and source resistance per device and copy."""
    geometry = core_geometry()
    points = operating_points(read_table(os.path.join(folder, "core_devices.dat")), geometry)
    for copy in COPIES:
        for device, point in points[copy].items():
            name = device[1:]
            emit(f"gm_{name}_{copy}_us", 1e6 * point["gm"])
            emit(f"gds_{name}_{copy}_ns", 1e9 * point["gds"])
            emit(f"id_{name}_{copy}_ua", 1e6 * point["id"])
            if point["r"]:
                emit(f"r_{name}_{copy}_kohm", 1e-3 * point["r"])


# ------------------------------------------------------------------------------
# Record 2: offset
# ------------------------------------------------------------------------------

def pair_area(geometry, pair):
    device = geometry[pair[0]]
    return device["w"] * device["l"]


def resistor_sigma(sheet, bias, width, length):
    """Relative one-sigma of one resistor in the kit: sheet term and width and length edges."""
    effective = width + bias
    return math.sqrt((sheet / math.sqrt(effective * length)) ** 2
                     + (RESISTOR_EDGE / math.sqrt(length) / effective) ** 2
                     + (RESISTOR_EDGE / math.sqrt(effective) / length) ** 2)


def offset_terms(points, geometry):
    """Input-referred one-sigma of each matched pair, in V, per copy.

    A threshold error becomes a fold current through G (gm, or gm/(1 + gm R)
    with degeneration) and is referred through the total input gm. The
    current factor and the rppd errors are added as the kit draws them.
    """
    terms = {}
    for copy in COPIES:
        point = points[copy]
        gm_in = input_gm(point)
        terms[copy] = {}
        for label, pair, resistors, _ in PAIRS:
            gm = np.mean([point[device]["gm"] for device in pair])
            current = np.mean([point[device]["id"] for device in pair])
            resistance = np.mean([point[device]["r"] for device in pair])
            model = geometry[pair[0]]["model"]
            width, length = geometry[pair[0]]["w"], geometry[pair[0]]["l"]
            threshold = pair_sigma(THRESHOLD[model], width, length)
            factor = pair_sigma(CURRENT_FACTOR[model], width, length)
            degeneration = 1 + gm * resistance
            variance = (degenerated_gm(gm, resistance) * threshold) ** 2 + (current * factor / degeneration) ** 2
            if resistors:
                body = geometry[resistors[0]]
                spread = math.sqrt(2) * resistor_sigma(RPPD_SHEET, RPPD_BIAS, body["w"], body["l"])
                variance += (current * spread * gm * resistance / degeneration) ** 2
            terms[copy][label] = math.sqrt(variance) / gm_in
    return terms


def pair_sigma(coefficient, width, length):
    """Sigma of a pair's difference, each device drawn on its own."""
    return math.sqrt(2) * pelgrom_sigma(coefficient, width, length)


def input_gm(point):
    return sum(np.mean([point[device]["gm"] for device in pair]) for _, pair, _, _ in PAIRS[:2])


def left_out_terms(points, geometry):
    """Referred sigma of a cascode's threshold error, through the output conductance below it."""
    terms = {}
    for copy in COPIES:
        point = points[copy]
        gm_in = input_gm(point)
        terms[copy] = {}
        for label, pair, below in LEFT_OUT:
            source = next(entry for entry in PAIRS if entry[0] == below)[1]
            gds = np.mean([point[device]["gds"] / (1 + point[device]["gm"] * point[device]["r"]) for device in source])
            device = geometry[pair[0]]
            sigma = pair_sigma(THRESHOLD[device["model"]], device["w"], device["l"])
            terms[copy][label] = gds * sigma / gm_in
    return terms


def total_sigma(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def unit_sigma():
    """One rsil unit as the kit draws it, sheet term and width and length edges."""
    return resistor_sigma(RSIL_SHEET, RSIL_BIAS, RSIL_WIDTH, RSIL_LENGTH)


def network_units(path=NETWORK):
    """Units of R1 (INN side input) and R2 (feedback) in the network schematic.

    Each resistor is read from its instances (xr1_*, xr2_*, xr3_*, xr4_*),
    which must all be rsil units of the model's size, and R3 and R4 must
    hold as many as R1 and R2.
    """
    if not os.path.isfile(path):
        raise RecordError(f"no network schematic at {path}")
    counts = {resistor: 0 for resistor in ("r1", "r2", "r3", "r4")}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*x(r[1-4])_\w+\s", line, re.IGNORECASE)
            if not match:
                continue
            size = re.search(r"\srsil\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", line)
            if not size or abs(float(size.group(1)) * 1e-6 - RSIL_WIDTH) > 1e-9 \
                    or abs(float(size.group(2)) * 1e-6 - RSIL_LENGTH) > 1e-9:
                raise RecordError(f"{path}: not a {1e6 * RSIL_WIDTH:g}u x {1e6 * RSIL_LENGTH:g}u rsil unit: "
                                  f"{line.strip()}")
            counts[match.group(1).lower()] += 1
    if not counts["r1"] or not counts["r2"]:
        raise RecordError(f"{path}: no R1 or R2 units")
    if counts["r1"] != counts["r3"] or counts["r2"] != counts["r4"]:
        raise RecordError(f"{path}: R1 and R3 or R2 and R4 hold unequal units ({counts})")
    return counts["r1"], counts["r2"]


def network_ratio_sigma(path=NETWORK):
    """Sigma of the ratio error delta of the network as drawn in its schematic."""
    units_input, units_feedback = network_units(path)
    return ratio_mismatch_sigma(unit_sigma(), units_feedback, units_input)


def drawn_ratio_sigma(sigma, units_input, units_feedback, count=200000, seed=SEED):
    """Sigma of delta = (R2/R1)/(R4/R3) - 1 from drawn units, each its own draw."""
    rng = np.random.default_rng(seed)
    r1 = 1 + sigma * rng.standard_normal((count, units_input)).sum(axis=1) / units_input
    r3 = 1 + sigma * rng.standard_normal((count, units_input)).sum(axis=1) / units_input
    r2 = 1 + sigma * rng.standard_normal((count, units_feedback)).sum(axis=1) / units_feedback
    r4 = 1 + sigma * rng.standard_normal((count, units_feedback)).sum(axis=1) / units_feedback
    return float(np.std((r2 / r1) / (r4 / r3) - 1, ddof=1))


def draw_offsets(sigmas, sigma_delta, modes, vref, count=SAMPLES, seed=SEED):
    """Input-referred offsets (V) of count samples at each common mode.

    sigmas holds one row a common mode of referred pair sigmas. Every pair
    draws once a sample, so that a sample's offsets at different common
    modes come from the same devices.
    """
    sigmas = np.asarray(sigmas, dtype=float)
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal((count, sigmas.shape[1]))
    delta = sigma_delta * rng.standard_normal(count)
    vos_amp = draws @ sigmas.T
    return input_offset(vos_amp, delta[:, None], np.asarray(modes)[None, :], vref)


def mismatch_samples(folder, names, bench):
    """sample_figures, with the record's error for a run without samples."""
    if not glob.glob(os.path.join(folder, "*_sample_*")):
        raise RecordError(f"no mismatch samples in {folder}; run the {bench} bench with --samples 30")
    try:
        return sample_figures(folder, names)
    except MeasureError as problem:
        raise RecordError(str(problem))


def transistor_offsets(folder):
    """vos_mid_mv and vos_vdd_mv of every mismatch sample of the offset bench."""
    samples = mismatch_samples(folder, ("vos_mid_mv", "vos_vdd_mv"), "offset")
    return {mode: [figures[f"vos_{mode}_mv"] for _, figures in samples] for mode in ("mid", "vdd")}


def record_offset(records):
    parameters = load_parameters(parameters_path(records, "tt"))
    vdd, vref = parameters["vdd"], parameters["vref"]
    channel = Channel.from_parameters(parameters)
    modes = [0.0, vdd / 2, vdd]
    geometry = core_geometry()
    devices = os.path.join(records, "core_devices", "spec", "core_devices", "tt", "core_devices.dat")
    points = operating_points(read_table(devices), geometry)

    terms = offset_terms(points, geometry)
    left_out = left_out_terms(points, geometry)
    sigma_delta = network_ratio_sigma()
    drawn_delta = drawn_ratio_sigma(unit_sigma(), *network_units())

    labels = [label for label, _, _, _ in PAIRS]
    sigmas = [[terms[copy][label] for label in labels] for copy in COPIES]
    offsets = draw_offsets(sigmas, sigma_delta, modes, vref)
    rows = [(sample, f"{vcm:.3f}", f"{1e3 * offsets[sample, index]:.6f}")
            for sample in range(SAMPLES) for index, vcm in enumerate(modes)]
    write_csv(os.path.join(records, "offset.csv"), ("sample", "vcm_v", "offset_mv"), rows)

    transistors = transistor_offsets(os.path.join(records, "offset", "spec", "offset"))

    print("Core devices at tt on the schematic (per device, mean of the pair)")
    print(f"{'pair':<15}{'copy':<6}{'gm uS':>9}{'id uA':>9}{'R kOhm':>9}{'G uS':>9}{'pair VT mV':>13}"
          f"{'referred mV':>13}")
    for copy in COPIES:
        gm_in = input_gm(points[copy])
        for label, pair, _, _ in PAIRS:
            gm = np.mean([points[copy][d]["gm"] for d in pair])
            current = np.mean([points[copy][d]["id"] for d in pair])
            resistance = np.mean([points[copy][d]["r"] for d in pair])
            model = geometry[pair[0]]["model"]
            sigma = pair_sigma(THRESHOLD[model], geometry[pair[0]]["w"], geometry[pair[0]]["l"])
            print(f"{label:<15}{copy:<6}{1e6 * gm:>9.3f}{1e6 * current:>9.3f}{1e-3 * resistance:>9.2f}"
                  f"{1e6 * degenerated_gm(gm, resistance):>9.3f}{1e3 * sigma:>13.3f}{1e3 * terms[copy][label]:>13.3f}")
        sweep = channel.gm(modes[COPIES.index(copy)])
        print(f"{'input gm':<15}{copy:<6}{1e6 * gm_in:>9.3f}   model gm sweep {1e6 * sweep:.3f} uS")

    print()
    print("Degeneration from the rppd geometry at 260 Ohm/sq")
    for _, _, resistors, _ in PAIRS:
        if resistors:
            body = geometry[resistors[0]]
            print(f"  {resistors[0]:<16}{1e-3 * RPPD_OHM_SQ * body['l'] / body['w']:8.2f} kOhm")
    print()
    print("Left out, referred sigma in mV")
    for label, _, _ in LEFT_OUT:
        values = "  ".join(f"{copy} {1e3 * left_out[copy][label]:.4f}" for copy in COPIES)
        print(f"  {label:<15}{values}   (threshold error through the output conductance below)")
    print("  switch pairs   0 at every copy (drains shorted, no differential current into the fold)")
    print("  tails          0 at every copy (common to both sides)")
    print()
    print(f"rsil ratio sigma (unit {100 * unit_sigma():.4f}%): formula {100 * sigma_delta:.4f}%, "
          f"drawn units {100 * drawn_delta:.4f}%")
    print()

    print(f"Offset sigma in mV at tt, {SAMPLES} model samples (seed {SEED}), "
          f"{len(transistors['mid'])} transistor samples")
    print(f"{'vcm V':<8}{'sigma_amp':>11}{'model':>9}{'drawn':>9}{'transistors':>13}{'ratio':>8}")
    for index, (copy, vcm) in enumerate(zip(COPIES, modes)):
        amp = total_sigma(terms[copy])
        model = referred_sigma(amp, sigma_delta, vcm, vref)
        drawn = float(np.std(offsets[:, index], ddof=1))
        line = f"{vcm:<8.3f}{1e3 * amp:>11.3f}{1e3 * model:>9.3f}{1e3 * drawn:>9.3f}"
        if copy in transistors:
            measured = float(np.std(transistors[copy], ddof=1))
            line += f"{measured:>13.3f}{1e3 * drawn / measured:>8.3f}"
        print(line)
    for copy in ("mid", "vdd"):
        print(f"transistors {copy}: mean {np.mean(transistors[copy]):.3f} mV over {len(transistors[copy])} samples")

    print()
    print("Share of sigma_amp squared by pair")
    print(f"{'pair':<15}" + "".join(f"{copy:>8}" for copy in COPIES))
    for label in labels:
        shares = [terms[copy][label] ** 2 / total_sigma(terms[copy]) ** 2 for copy in COPIES]
        print(f"{label:<15}" + "".join(f"{100 * share:>7.1f}%" for share in shares))


def referred_sigma(sigma_amp, sigma_delta, vcm, vref):
    """Sigma of input_offset for independent vos_amp and delta."""
    return math.hypot(input_offset(sigma_amp, 0.0, vcm, vref), input_offset(0.0, sigma_delta, vcm, vref))


# ------------------------------------------------------------------------------
# Record 3: settling against off time
# ------------------------------------------------------------------------------

def off_times(first=OFF_RANGE[0], last=OFF_RANGE[1], per_decade=OFF_PER_DECADE):
    count = int(round(per_decade * math.log10(last / first))) + 1
    return list(np.logspace(math.log10(first), math.log10(last), count))


def copy_name(off_time):
    return f"off{round(off_time * 1e6):d}"


def repeat_signals(table, off_time):
    """Time, EN, OUT, REF and shunt terminals of one copy from EN's fall on."""
    copy = copy_name(off_time)
    names = ("time", f"v(en_{copy})", f"v(out_{copy})", f"v(xch_{copy}.ref)", f"v(xch_{copy}.inp)",
             f"v(xch_{copy}.inn)")
    return enable_measure.after_fall(*(column(table, name) for name in names))


def repeat_settle_us(table, off_time):
    return enable_measure.settle_us(*repeat_signals(table, off_time))


def repeat_overshoot_mv(table, off_time):
    return enable_measure.overshoot_mv(*repeat_signals(table, off_time))


def record_repeat(folder):
    table = read_table(os.path.join(folder, "enable_repeat.dat"))
    for off_time in OFF_TIMES:
        emit(f"settle_{copy_name(off_time)}_us", repeat_settle_us(table, off_time))
    for off_time in OFF_TIMES:
        emit(f"overshoot_{copy_name(off_time)}_mv", repeat_overshoot_mv(table, off_time))


def record_settling(records):
    parameters = load_parameters(parameters_path(records, "tt"))
    channel = Channel.from_parameters(parameters)
    bandwidth = channel.bandwidth_hz(parameters["vdd"] / 2)
    grid = off_times()
    # The release is cleared in power-down, so every enable runs the whole
    # sequence and the loop starts from REF whatever the off time.
    settle = enable_settling(parameters["t_start"], parameters["out_start"], parameters["out_final"],
                             parameters["slew_push"], parameters["slew_pull"], channel.cc, bandwidth)
    write_csv(os.path.join(records, "settling.csv"), ("off_time_us", "model_settle_us"),
              [(f"{1e6 * t:.4f}", f"{1e6 * settle:.4f}") for t in grid])

    data = os.path.join(records, "enable_repeat", "spec", "enable_repeat", "tt", "enable_repeat.dat")
    table = read_table(data)
    measured = [repeat_settle_us(table, off_time) for off_time in OFF_TIMES]
    overshoot = [repeat_overshoot_mv(table, off_time) for off_time in OFF_TIMES]
    write_csv(os.path.join(records, "settling_transistors.csv"), ("off_time_us", "transistor_settle_us"),
              [(f"{1e6 * t:.4f}", f"{s:.4f}") for t, s in zip(OFF_TIMES, measured)])

    step = parameters["out_final"] - parameters["out_start"]
    slew = slew_rate(step, parameters["slew_push"], parameters["slew_pull"], channel.cc)
    print(f"Settling after re-enable at tt, 40 mV at mid-rail: t_start {1e6 * parameters['t_start']:.3f} us, "
          f"step {step:.3f} V from the release, slew {1e-6 * slew:.3f} V/us, f3dB {bandwidth / 1e3:.2f} kHz")
    print(f"model settling {1e6 * settle:.3f} us at every off time")
    print()
    print(f"{'off us':>8}{'model us':>10}{'transistors us':>16}{'difference us':>15}{'overshoot mV':>14}")
    for off_time, measured_settle, excursion in zip(OFF_TIMES, measured, overshoot):
        print(f"{1e6 * off_time:>8.1f}{1e6 * settle:>10.3f}{measured_settle:>16.3f}"
              f"{1e6 * settle - measured_settle:>15.3f}{excursion:>14.1f}")


# ------------------------------------------------------------------------------
# Record 4: channel CMRR under mismatch
# ------------------------------------------------------------------------------

REJECT_MODES = ("cm0", "mid", "vdd")


def transistor_cm_errors(folder):
    """Signed input-referred common-mode error (ppm, 1 kHz) of every sample of the reject bench.

    A copy whose AC operating point is not the state that the transient
    reached (OUT more than 10 mV away) is left out and counted, because its
    response belongs to another state. Any other copy that reads the
    failing error never started, and fails the record.
    """
    names = [f"{figure}_{mode}_{unit}" for mode in REJECT_MODES
             for figure, unit in (("cm_error", "1k_ppm"), ("operating_shift", "mv"))]
    values = {mode: [] for mode in REJECT_MODES}
    left_out = {mode: [] for mode in REJECT_MODES}
    for sample, figures in mismatch_samples(folder, names, "reject"):
        for mode in REJECT_MODES:
            if abs(figures[f"operating_shift_{mode}_mv"]) > 1e3 * reject_measure.OPERATING_BAND:
                left_out[mode].append(sample)
                continue
            error = figures[f"cm_error_{mode}_1k_ppm"]
            if abs(error) >= reject_measure.DEAD_ERROR_PPM:
                raise RecordError(f"{os.path.join(folder, sample)}: copy {mode} never started")
            values[mode].append(error)
    return values, left_out


def error_cmrr_db(error_ppm):
    """Channel CMRR from the input-referred common-mode error, 20 log10(1/|error|)."""
    if error_ppm == 0:
        raise RecordError("a common-mode error of 0 gives no finite CMRR")
    return 20 * math.log10(1e6 / abs(error_ppm))


def record_reject(records):
    sigma_delta = network_ratio_sigma()
    model_typical = channel_cmrr_at_sigma(sigma_delta, MEDIAN_NORMAL)
    model_3sigma = channel_cmrr_at_sigma(sigma_delta, 3)
    errors, left_out = transistor_cm_errors(os.path.join(records, "reject", "spec", "reject"))
    count = max(len(errors[mode]) + len(left_out[mode]) for mode in REJECT_MODES)

    # delta = -21 x the input-referred error, so the error's sigma is sigma_delta/21
    model_error_sigma = 1e6 * sigma_delta / (1 + 20)

    print(f"Channel CMRR at 1 kHz under rsil mismatch, tt, {count} transistor samples of the reject bench")
    print(f"model: ratio sigma {100 * sigma_delta:.4f}%, error sigma {model_error_sigma:.2f} ppm, "
          f"median part {model_typical:.2f} dB, 3 sigma {model_3sigma:.2f} dB")
    print()
    print(f"{'mode':<6}{'samples':>8}{'mean ppm':>10}{'sigma ppm':>11}{'ratio sigma %':>15}"
          f"{'median dB':>11}{'3 sigma dB':>12}{'worst dB':>10}")
    rows = []
    for mode in REJECT_MODES:
        values = np.asarray(errors[mode])
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        median = float(np.median([error_cmrr_db(value) for value in values]))
        three = error_cmrr_db(abs(mean) + 3 * sigma)
        worst = error_cmrr_db(float(np.max(np.abs(values))))
        print(f"{mode:<6}{len(values):>8}{mean:>10.2f}{sigma:>11.2f}{100 * 21e-6 * sigma:>15.4f}"
              f"{median:>11.2f}{three:>12.2f}{worst:>10.2f}")
        rows += [(mode, sample, f"{value:.4f}") for sample, value in enumerate(values)]
    print(f"{'model':<6}{'':>8}{0.0:>10.2f}{model_error_sigma:>11.2f}{100 * sigma_delta:>15.4f}"
          f"{model_typical:>11.2f}{model_3sigma:>12.2f}")
    for mode in REJECT_MODES:
        if left_out[mode]:
            print(f"left out at {mode}: {', '.join(left_out[mode])}, whose AC operating point is not the "
                  f"started state")
    write_csv(os.path.join(records, "reject.csv"), ("mode", "sample", "cm_error_ppm"), rows)


# ------------------------------------------------------------------------------
# Output and commands
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model records outside CI")
    parser.add_argument("record", choices=("bandwidth", "offset", "settling", "devices", "repeat", "reject"))
    parser.add_argument("--records", default=RECORDS, help="records folder (build/records)")
    options = parser.parse_args(arguments)
    try:
        if options.record in ("devices", "repeat"):
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise RecordError("SIGNOFF_DIR is not set")
            {"devices": record_devices, "repeat": record_repeat}[options.record](folder)
        else:
            {"bandwidth": record_bandwidth, "offset": record_offset, "settling": record_settling,
             "reject": record_reject}[options.record](options.records)
    except (RecordError, MeasureError, ModelError) as problem:
        print(f"Error: {problem}")
        sys.exit(1)


if __name__ == "__main__":
    main()
