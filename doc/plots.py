# ==============================================================================
# plots.py    Datasheet curves from bench data
# ==============================================================================
# usage: python3 doc/plots.py RUN_SPEC_FOLDER RECORDS_FOLDER "RUN" "RECORDS RUN"
# RUN_SPEC_FOLDER is the spec folder of a signoff run, for example
# build/signoff/stirail/spec, holding BENCH/CORNER folders of the ac,
# function, model, enable, enable_cm0 and enable_vdd benches. RECORDS_FOLDER
# holds the CSV files of make records. The two run names go into the titles.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "measure"))
from common import MeasureError, column, read_table, value_at  # noqa: E402
from enable import SPAN_BAND, WINDOW, rising_edge  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES   = (("c0", "common mode 0 V"), ("mid", "common mode VDD/2"), ("vdd", "common mode VDD"))

# enable decks: bench, first-enable copy and common mode
ENABLE_DECKS = (("enable_cm0", "first", "common mode 0 V"),
                ("enable",     "mid",   "common mode VDD/2"),
                ("enable_vdd", "first", "common mode VDD"))
SIGNS        = (("", "+40 mV", "-"), ("_minus", "-40 mV", "--"))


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
    titled(axes, "Closed-loop response, OUT = 1.5 V (transistors, extracted core)", run)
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
    titled(axes, "Transfer error (transistors, extracted core)", run)
    finish(figure, axes, path, fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))


def plot_gm(spec, path, run):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        rows = gm_rows(os.path.join(spec, "model", corner, "gm.dat"))
        axes.plot([row[0] for row in rows], [1e6 * row[1] for row in rows], style, label=corner)
    axes.set_xlabel("op-amp input common mode (V)")
    axes.set_ylabel("input gm (uS)")
    titled(axes, "Input-stage gm against common mode (transistors, extracted core)", run)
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
    titled(axes, "Bandwidth against common mode (model, and transistors with the extracted core)", run)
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
    titled(axes, "First enable at tt, 24 mV bands dotted (transistors, extracted core)", run)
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
                  label="transistors, extracted core")
    axes.axhline(10, color="grey", linewidth=0.8)
    axes.set_ylim(0, None)
    axes.set_xlabel("time in power-down before the EN edge (us)")
    axes.set_ylabel("settling to 1% (us)")
    titled(axes, "Settling against off time at tt, 40 mV at mid-rail", run)
    finish(figure, axes, path, which="both", fontsize=7)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 doc/plots.py RUN_SPEC_FOLDER RECORDS_FOLDER \"RUN\" \"RECORDS RUN\"")
    spec, records, run, records_run = sys.argv[1:]
    here = os.path.dirname(os.path.abspath(__file__))
    try:
        plot_response(spec, os.path.join(here, "closed_loop_response.png"), run)
        plot_transfer(spec, os.path.join(here, "transfer_error.png"), run)
        plot_gm(spec, os.path.join(here, "gm_common_mode.png"), run)
        plot_enable(spec, os.path.join(here, "enable_settling.png"), run)
        plot_bandwidth(records, os.path.join(here, "bandwidth_common_mode.png"), records_run)
        plot_offset(records, os.path.join(here, "offset_histogram.png"), records_run)
        plot_settling(records, os.path.join(here, "settling_off_time.png"), records_run)
    except MeasureError as problem:
        sys.exit(f"Error: {problem}")
