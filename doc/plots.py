# ==============================================================================
# plots.py    Datasheet curves from bench data
# ==============================================================================
# usage: python3 doc/plots.py RUN_SPEC_FOLDER
# RUN_SPEC_FOLDER is the spec folder of a signoff run, for example
# build/signoff/stirail/spec, holding ac/CORNER/ac.dat and
# function/CORNER/function.dat.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "measure"))
from common import column, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES   = (("c0", "common mode 0 V"), ("mid", "common mode VDD/2"), ("vdd", "common mode VDD"))


def plot_response(spec, path):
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
    axes.set_title("Closed-loop response, OUT = 1.5 V (extracted core)")
    axes.legend(fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_transfer(spec, path):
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
    axes.set_title("Transfer error (extracted core)")
    axes.legend(fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/plots.py RUN_SPEC_FOLDER")
    here = os.path.dirname(os.path.abspath(__file__))
    plot_response(sys.argv[1], os.path.join(here, "closed_loop_response.png"))
    plot_transfer(sys.argv[1], os.path.join(here, "transfer_error.png"))
