# ==============================================================================
# corner_offset.py    Model offset and n-pair headroom at each corner
# ==============================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from common import MeasureError, column, read_table                            # noqa: E402
from records import (COPIES, CORNERS, PAIRS, RecordError, geometry_of, input_gm,  # noqa: E402
                     network_ratio_sigma, offset_terms, operating_points, referred_sigma,
                     total_sigma)

HEADROOM_DEVICES = (("n pair", ("xn_inp", "xn_inn"), "nmos"),
                    ("top sources", ("xtop_in", "xtop_out"), "pmos"),
                    ("p cascodes", ("xcas_p_in", "xcas_p_out"), "pmos"),
                    ("p pair", ("xp_inp", "xp_inn"), "pmos"),
                    ("bottom mirror", ("xmirror_in", "xmirror_out"), "nmos"),
                    ("n cascodes", ("xcas_n_in", "xcas_n_out"), "nmos"))


def devices_path(folder, corner):
    return os.path.join(folder, "spec", "core_devices", corner, "core_devices.dat")


def run_geometry(folder, corner):
    """Core geometry from the schematic that the run simulated, not the one in blocks/."""
    path = os.path.join(folder, "spec", "core_devices", corner, "cells.spice")
    if not os.path.isfile(path):
        raise RecordError(f"missing {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt stirail_core "))
        end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends stirail_core"))
    except StopIteration:
        raise RecordError(f"{path} holds no stirail_core")
    return geometry_of(lines[start:end + 1], path)


def headroom(table, copy, devices, kind):
    """Least |VDS|, the |VDSsat| of that device, and its margin, over a matched pair."""
    rows = []
    for device in devices:
        prefix = f"@n.xch_{copy}.xdut.xamp.xcore.{device}.nsg13_hv_{kind}"
        vds = abs(column(table, f"{prefix}[vds]")[-1])
        vdss = abs(column(table, f"{prefix}[vdss]")[-1])
        rows.append((vds - vdss, vds, vdss))
    margin, vds, vdss = min(rows)
    return vds, vdss, margin


def corner_figures(table, geometry):
    """Referred model sigma per copy, the pairs' shares, and the n pair's gm/gds."""
    points = operating_points(table, geometry)
    vdd = column(table, "v(vdd_node)")[-1]
    vref = column(table, "v(xch_mid.ref)")[-1]
    modes = {"c0": 0.0, "mid": vdd / 2, "vdd": vdd}
    sigma_delta = network_ratio_sigma()
    terms = offset_terms(points, geometry)
    figures = {}
    for copy in COPIES:
        amp = total_sigma(terms[copy])
        n_pair = [points[copy][device] for device in PAIRS[0][1]]
        figures[copy] = {
            "sigma": referred_sigma(amp, sigma_delta, modes[copy], vref),
            "shares": {label: terms[copy][label] ** 2 / amp ** 2 for label in terms[copy]},
            "gm_in": input_gm(points[copy]),
            "gain_n": min(point["gm"] / point["gds"] for point in n_pair),
        }
    return figures


def report(folder, corners):
    worst = 0.0
    print(f"Model offset sigma and core headroom from {folder} (schematic operating points)")
    print(f"{'corner':<9}{'copy':<6}{'sigma mV':>10}{'n pair':>8}{'p pair':>8}{'top':>7}{'mirror':>8}"
          f"{'gm_in uS':>10}{'n gm/gds':>10}")
    for corner in corners:
        table = read_table(devices_path(folder, corner))
        figures = corner_figures(table, run_geometry(folder, corner))
        for copy in COPIES:
            entry = figures[copy]
            shares = "".join(f"{100 * entry['shares'][label]:>{width}.1f}"
                             for label, width in zip([pair[0] for pair in PAIRS], (8, 8, 7, 8)))
            print(f"{corner:<9}{copy:<6}{1e3 * entry['sigma']:>10.3f}{shares}"
                  f"{1e6 * entry['gm_in']:>10.3f}{entry['gain_n']:>10.1f}")
            worst = max(worst, entry["sigma"])
    print(f"greatest model sigma {1e3 * worst:.3f} mV")
    print()
    print("Least VDS - VDSsat over each matched pair (V)")
    print(f"{'corner':<9}{'copy':<6}" + "".join(f"{label + ' VDS/VDSsat/margin':>34}" for label, _, _ in HEADROOM_DEVICES))
    for corner in corners:
        table = read_table(devices_path(folder, corner))
        for copy in COPIES:
            cells = "".join(f"{'%.3f / %.3f / %.3f' % headroom(table, copy, devices, kind):>34}"
                            for _, devices, kind in HEADROOM_DEVICES)
            print(f"{corner:<9}{copy:<6}{cells}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model offset and headroom at each corner")
    parser.add_argument("folder", help="output folder of a core_devices run at the corners")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    try:
        report(options.folder, options.corners.split(","))
    except (RecordError, MeasureError) as problem:
        print(f"Error: {problem}")
        sys.exit(1)


if __name__ == "__main__":
    main()
