# ==============================================================================
# plots.py    Datasheet curves from bench data
# ==============================================================================
# usage: python3 doc/plots.py ci SPEC_FOLDER "RUN"
#        python3 doc/plots.py records|bandwidth|offset|settling RECORDS_FOLDER "RUN"
#        python3 doc/plots.py rejection SWEEP_FOLDER MODEL_PARAMETERS "RUN"
#        python3 doc/plots.py cmstep STEP_FOLDER "RUN"
#        python3 doc/plots.py offset-long TT_FOLDER FF_HOT_FOLDER "RUN"
# SPEC_FOLDER is the spec folder of a signoff run (build/signoff/stirail/spec)
# with the ac, function, model and enable benches. RECORDS_FOLDER holds the
# CSV files of make records, and records draws its three curves. SWEEP_FOLDER
# and STEP_FOLDER are the tt run folders of the reject_sweep and cmstep
# benches, MODEL_PARAMETERS is the model bench's model_parameters.json, and
# the offset folders are the --out folders of make offset-long. Each run name
# goes into the titles.

import argparse
import csv
import io
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import offset_long  # noqa: E402
import reject  # noqa: E402
import reject_sweep  # noqa: E402
from cmstep import step_edges  # noqa: E402
from common import GAIN, MeasureError, channel_columns, column, read_table, value_at  # noqa: E402
from enable import SPAN_BAND, WINDOW, rising_edge  # noqa: E402
from records import RecordError, figure as model_figure  # noqa: E402
from stirail_model import MEDIAN_NORMAL, ModelError, channel_cmrr_at_sigma  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES   = (("c0", "common mode 0 V"), ("mid", "common mode VDD/2"), ("vdd", "common mode VDD"))

# enable decks: bench, first-enable copy and common mode
ENABLE_DECKS = (("enable_cm0", "first", "common mode 0 V"),
                ("enable",     "mid",   "common mode VDD/2"),
                ("enable_vdd", "first", "common mode VDD"))
SIGNS        = (("", "+40 mV", "-"), ("_minus", "-40 mV", "--"))

# histogram bin of the long offset record (mV)
OFFSET_BIN   = 0.4


def titled(axes, text, run):
    axes.set_title(f"{text}\n{run}", fontsize=9)


def finish(figure, axes, path, which="major", **legend):
    axes.legend(**legend)
    axes.grid(True, which=which, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def read_csv(path, *columns):
    if not os.path.isfile(path):
        sys.exit(f"missing data file {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in columns):
        sys.exit(f"{path} lacks the columns {', '.join(columns)}")
    return rows


def plot_response(spec, path, run):
    figure, axes = plt.subplots(figsize=(6, 4.4))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        table = read_table(os.path.join(spec, "ac", corner, "ac.dat"))
        frequencies = column(table, "frequency")
        for (mode, label), colour in zip(MODES, ("C0", "C1", "C2")):
            gain = [abs(value) for value in column(table, f"v(out_{mode}z)")]
            axes.semilogx(frequencies, gain, style, color=colour, label=f"{label}, {corner}")
    axes.axhline(20 / 2 ** 0.5, color="grey", linewidth=0.5)
    axes.set_xlim(1e3, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|OUT / vsense|")
    titled(axes, "Closed-loop response, OUT = 1.5 V (transistors, five extracted leaves)", run)
    finish(figure, axes, path, which="both", fontsize=6, ncol=3, loc="upper center",
           bbox_to_anchor=(0.5, -0.2))


def plot_transfer(spec, path, run):
    figure, axes = plt.subplots(figsize=(6, 4.4))
    for corner, marker in zip(CORNERS, ("o", "s", "^")):
        table = read_table(os.path.join(spec, "function", corner, "function.dat"))
        times = column(table, "time")
        for (mode, label), colour in zip(MODES, ("C0", "C1", "C2")):
            plus = column(table, f"v(xch_{mode}.inp)")
            minus = column(table, f"v(xch_{mode}.inn)")
            out = column(table, f"v(out_{mode})")
            reference = column(table, f"v(xch_{mode}.ref)")
            senses, errors = [], []
            for sample in (19.9e-6, 34.9e-6, 49.9e-6, 64.9e-6, 79.9e-6):
                index = min(range(len(times)), key=lambda i: abs(times[i] - sample))
                sense = plus[index] - minus[index]
                senses.append(1e3 * sense)
                errors.append(1e3 * (out[index] - reference[index] - 20 * sense))
            axes.plot(senses, errors, marker, color=colour, label=f"{label}, {corner}", markersize=4)
    axes.set_xlabel("shunt drop (mV)")
    axes.set_ylabel("OUT - (REF + 20 vsense) (mV)")
    titled(axes, "Transfer error (transistors, five extracted leaves)", run)
    finish(figure, axes, path, fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))


def plot_gm(spec, path, run):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        rows = gm_rows(os.path.join(spec, "model", corner, "gm.dat"))
        axes.plot([row[0] for row in rows], [1e6 * row[1] for row in rows], style, label=corner)
    axes.set_xlabel("op-amp input common mode (V)")
    axes.set_ylabel("input gm (uS)")
    titled(axes, "Input-stage gm against common mode (transistors, five extracted leaves)", run)
    finish(figure, axes, path, fontsize=7)


def gm_rows(path):
    if not os.path.isfile(path):
        sys.exit(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["place", "vcm_amp", "gm", "ib"]:
        sys.exit(f"{path} has no header")
    return sorted((float(fields[1]), float(fields[2])) for fields in lines[1:] if fields[0] == "sweep")


def plot_bandwidth(records, path, run):
    model = read_csv(os.path.join(records, "bandwidth.csv"), "corner", "vcm_v", "model_bw_khz")
    transistors = read_csv(os.path.join(records, "bandwidth_transistors.csv"),
                           "corner", "vcm_v", "transistor_bw_khz")
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        points = [row for row in model if row["corner"] == corner]
        axes.plot([float(row["vcm_v"]) for row in points], [float(row["model_bw_khz"]) for row in points],
                  "-", color=colour, label=f"model, {corner}")
        points = [row for row in transistors if row["corner"] == corner]
        axes.plot([float(row["vcm_v"]) for row in points],
                  [float(row["transistor_bw_khz"]) for row in points],
                  "o", color=colour, label=f"transistors, {corner}")
    axes.axhline(150, color="grey", linewidth=0.8)
    axes.set_ylim(0, None)
    axes.set_xlabel("shunt common mode (V)")
    axes.set_ylabel("closed-loop -3 dB bandwidth (kHz)")
    titled(axes, "Bandwidth over common mode (model, and transistors on extracted leaves)", run)
    finish(figure, axes, path, fontsize=6, ncol=3, loc="lower center")


def plot_enable(spec, path, run):
    figure, axes = plt.subplots(figsize=(6, 4.4))
    for (bench, copy, label), colour in zip(ENABLE_DECKS, ("C0", "C1", "C2")):
        table = read_table(os.path.join(spec, bench, "tt", f"{bench}.dat"))
        times = column(table, "time")
        edge = rising_edge(times, column(table, "v(en_drive)"))
        for suffix, sign, style in SIGNS:
            out = column(table, f"v(out_{copy}{suffix})")
            final = value_at(times, out, edge + WINDOW)
            axes.plot([1e6 * (time - edge) for time in times], out, style, color=colour,
                      label=f"{label}, {sign}")
            for level in (final - SPAN_BAND, final + SPAN_BAND):
                axes.axhline(level, color=colour, linestyle=":", linewidth=0.5)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlim(-1, 8)
    axes.set_xlabel("time from the EN rising edge (us)")
    axes.set_ylabel("OUT (V)")
    titled(axes, "First enable at tt, 24 mV bands dotted (transistors, five extracted leaves)", run)
    finish(figure, axes, path, fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))


def plot_offset(records, path, run):
    rows = read_csv(os.path.join(records, "offset.csv"), "sample", "vcm_v", "offset_mv")
    figure, axes = plt.subplots(figsize=(6, 4))
    modes = sorted({row["vcm_v"] for row in rows}, key=float)
    for mode, colour in zip(modes, ("C0", "C1", "C2")):
        values = [float(row["offset_mv"]) for row in rows if row["vcm_v"] == mode]
        axes.hist(values, bins=40, histtype="step", color=colour,
                  label=f"common mode {float(mode):.2f} V, {len(values)} samples")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    titled(axes, "Offset distribution at tt (model)", run)
    finish(figure, axes, path, fontsize=7)


def plot_settling(records, path, run):
    model = read_csv(os.path.join(records, "settling.csv"), "off_time_us", "model_settle_us")
    transistors = read_csv(os.path.join(records, "settling_transistors.csv"),
                           "off_time_us", "transistor_settle_us")
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx([float(row["off_time_us"]) for row in model],
                  [float(row["model_settle_us"]) for row in model], "-", label="model")
    axes.semilogx([float(row["off_time_us"]) for row in transistors],
                  [float(row["transistor_settle_us"]) for row in transistors], "o",
                  label="transistors, five extracted leaves")
    axes.axhline(10, color="grey", linewidth=0.8)
    axes.set_ylim(0, None)
    axes.set_xlabel("time in power-down before the EN edge (us)")
    axes.set_ylabel("settling to 1% (us)")
    titled(axes, "Settling against off time at tt, 40 mV at mid-rail", run)
    finish(figure, axes, path, which="both", fontsize=7)


def plot_rejection(folder, model, path, run):
    frequencies, found = reject_sweep.curves(*reject_sweep.read(folder))
    dead = [f"{kind}_{mode}" for (kind, mode), (_, live) in found.items() if not live]
    if dead:
        raise MeasureError(f"copies {', '.join(dead)} of the sweep are not live")
    sigma = model_figure(load_json(model), "ratio_sigma_pct", model) / 100
    typical = channel_cmrr_at_sigma(sigma, MEDIAN_NORMAL)
    three = channel_cmrr_at_sigma(sigma, 3)

    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for axes, kind, label in ((left, "cm", "op-amp CMRR, nominal network"), (right, "ps", "PSRR")):
        for (mode, name), colour in zip(zip(reject.MODES, ("0 V", "VDD/2", "VDD")),
                                        ("C0", "C1", "C2")):
            axes.semilogx(frequencies, found[(kind, mode)][0], color=colour, label=name)
        axes.set_title(label, fontsize=8)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="major", linewidth=0.3)
    left.axhline(typical, color="grey", linestyle="--", linewidth=0.8,
                 label=f"channel, median {typical:.1f} dB")
    left.axhline(three, color="grey", linestyle=":", linewidth=0.8,
                 label=f"channel, 3 sigma {three:.1f} dB")
    left.set_ylabel("rejection referred to the input (dB)")
    left.legend(fontsize=6, loc="lower left", title_fontsize=6,
                title="common mode, and the channel\nwith rsil mismatch (model)")
    right.legend(fontsize=6, loc="lower left", title="common mode", title_fontsize=6)
    figure.suptitle(f"Rejection against frequency at tt (transistors, five extracted leaves)\n{run}", fontsize=9)
    figure.tight_layout()
    save_small(figure, path)


def save_small(figure, path):
    """PNG with a 256-colour palette, which keeps a busy plot under 60 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def load_json(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        try:
            return json.load(handle)
        except ValueError as problem:
            raise MeasureError(f"{path} is unreadable: {problem}")


def plot_cmstep(folder, path, run):
    table = read_table(os.path.join(folder, "cmstep.dat"))
    times, out, reference, plus, minus = channel_columns(table, "step")
    bus = column(table, "v(bus)")
    rise, fall = step_edges(times, bus)
    window = [index for index, time in enumerate(times) if rise - 5e-6 <= time]
    micro = [1e6 * times[index] for index in window]
    target = [reference[index] + GAIN * (plus[index] - minus[index]) for index in window]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=(2, 1))
    upper.plot(micro, [out[index] for index in window], color="C0", label="OUT")
    upper.plot(micro, target, "--", color="C1", label="REF + 20 vsense")
    upper.set_ylabel("OUT (V)")
    lower.plot(micro, [bus[index] for index in window], color="C2", label="bus")
    lower.set_ylabel("bus (V)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        for edge in (rise, fall):
            axes.axvline(1e6 * edge, color="grey", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="upper right")
    titled(upper, "Shunt common-mode step, 40 mV drop, tt (transistors, five extracted leaves)", run)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_offset_long(runs, path, run):
    samples = [(corner, offset_long.sample_offsets(folder)) for corner, folder in runs]
    reach = max(abs(value) for _, values in samples for mode in offset_long.MODES for value in values[mode])
    edges = [OFFSET_BIN * (index - 0.5) for index in range(-int(reach / OFFSET_BIN) - 1, int(reach / OFFSET_BIN) + 3)]

    figure, panels = plt.subplots(1, len(runs), figsize=(6, 4), sharex=True, sharey=True)
    for axes, (corner, values) in zip(panels, samples):
        rows = offset_long.figures(values)
        for (mode, label), colour in zip((("mid", "VDD/2"), ("vdd", "VDD")), ("C0", "C1")):
            count, sigma, bound = rows[mode]
            axes.hist(values[mode], bins=edges, histtype="step", color=colour,
                      label=f"{label}, {count} samples\nsigma {sigma:.3f} mV\n90% bound {bound:.3f} mV")
        axes.set_title(corner, fontsize=8)
        axes.set_xlabel("input-referred offset (mV)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6, loc="upper left")
    panels[0].set_ylabel("samples")
    panels[0].set_ylim(0, 1.6 * panels[0].get_ylim()[1])
    figure.suptitle(f"Offset over mismatch samples (transistors, five extracted leaves)\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# command: data folders it takes, and the plots it draws with their files
COMMANDS = {
    "ci":          (("spec",), ((plot_response, "closed_loop_response.png"),
                                (plot_transfer, "transfer_error.png"),
                                (plot_gm, "gm_common_mode.png"),
                                (plot_enable, "enable_settling.png"))),
    "records":     (("records",), ((plot_bandwidth, "bandwidth_common_mode.png"),
                                   (plot_offset, "offset_histogram.png"),
                                   (plot_settling, "settling_off_time.png"))),
    "bandwidth":   (("records",), ((plot_bandwidth, "bandwidth_common_mode.png"),)),
    "offset":      (("records",), ((plot_offset, "offset_histogram.png"),)),
    "settling":    (("records",), ((plot_settling, "settling_off_time.png"),)),
    "rejection":   (("sweep", "model"), ((plot_rejection, "rejection_frequency.png"),)),
    "cmstep":      (("step",), ((plot_cmstep, "common_mode_step.png"),)),
    "offset-long": (("tt", "ff_hot"), ((plot_offset_long, "offset_long_histogram.png"),)),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from bench data")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (folders, _) in COMMANDS.items():
        command = commands.add_parser(name)
        for folder in folders + ("run",):
            command.add_argument(folder)
    options = parser.parse_args(arguments)

    here = os.path.dirname(os.path.abspath(__file__))
    folders, plots = COMMANDS[options.command]
    data = [getattr(options, folder) for folder in folders]
    if options.command == "offset-long":
        data = [tuple(zip(folders, data))]
    try:
        for plot, name in plots:
            plot(*data, os.path.join(here, name), options.run)
    except (MeasureError, RecordError, ModelError) as problem:
        sys.exit(f"Error: {problem}")


if __name__ == "__main__":
    main()
