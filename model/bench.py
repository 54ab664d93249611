# ==============================================================================
# bench.py    Model bench: block simulations, model and transistors
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import ac as ac_measure                                  # noqa: E402
import gm as gm_measure                                  # noqa: E402
from common import MeasureError, column, first_fall, phase_degrees, read_table, value_at   # noqa: E402
from common import crossing as common_crossing                                # noqa: E402
from records import RecordError, network_ratio_sigma                           # noqa: E402
from stirail_model import (MEDIAN_NORMAL, Channel, ModelError, channel_cmrr_at_sigma,  # noqa: E402
                           enable_settling, slew_rate)

DECKS = {
    "gm":       "benches/gm.sp",
    "openloop": "benches/model/openloop.sp",
    "output":   "benches/model/output.sp",
    "network":  "benches/model/network.sp",
    "slew":     "benches/model/slew.sp",
    "start":    "benches/model/start.sp",
    "closed":   "benches/model/closed.sp",
}

MODES          = ("c0", "mid", "vdd")
RUN_TIMEOUT    = 1200
LIVE_LIMIT     = 0.048
IB_FLOOR       = 0.1e-6
ADMITTANCE_HZ  = 1e6
GM2_HZ         = 1e3
START_SHARE    = 0.9


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def compose(deck, header, netlist):
    """Deck text with the run's header and netlist, and absolute includes."""
    path = os.path.join(ROOT, deck)
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasureError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
            line = f".include {target}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def simulate(name, folder, header, netlist, params=None):
    """Run one deck in the run folder; any failure raises."""
    text = compose(DECKS[name], header, netlist)
    if params:
        title, rest = text.split("\n", 1)
        lines = [f".param {key} = {value:.9g}" for key, value in params.items()]
        text = "\n".join([title] + lines) + "\n" + rest
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                                timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran out of time")
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice ended with status {result.returncode}, see {log}")
    check_log(name, log)


def check_log(name, log):
    """An ngspice error voids a run even where ngspice ends with status 0."""
    if not os.path.isfile(log):
        raise MeasureError(f"{name}: ngspice wrote no log")
    with open(log, errors="replace") as handle:
        for line in handle:
            if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE):
                raise MeasureError(f"{name}: {line.strip()}")


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def last_row(table, names):
    return [column(table, name)[-1] for name in names]


def check_live(name, reference, out, ib):
    """The DC operating point has a running bias and OUT at REF."""
    if ib < IB_FLOOR:
        raise MeasureError(f"{name}: the bias reference carries {1e6 * ib:.3f} uA, the bias is dead")
    if abs(out - reference) > LIVE_LIMIT:
        raise MeasureError(f"{name}: OUT is {out:.4f} V, not at REF {reference:.4f} V")


def gm_sweep(folder):
    rows = gm_measure.read_rows(os.path.join(folder, "gm.dat"))
    gm_measure.figures(rows)
    middle = [row for row in rows if row[0] == "mid"][0]
    sweep = sorted((row for row in rows if row[0] == "sweep"), key=lambda row: row[1])
    return [row[1] for row in sweep], [row[2] for row in sweep], middle[2]


def operating_point(folder, name, o1):
    """o1 at the DC operating point of deck name, which must be live."""
    table = read_table(os.path.join(folder, f"{name}_op.dat"))
    reference, out, level, ib = last_row(table, ["v(ref_source)", "v(out)", o1, "ib"])
    check_live(name, reference, out, ib)
    return level


def open_loop(folder, beta):
    """A0, the frequency at which |A| falls through the noise gain 1/beta, and A's phase lag there."""
    operating_point(folder, "openloop", "v(xamp.o1)")
    table = read_table(os.path.join(folder, "openloop.dat"))
    frequencies = column(table, "frequency")
    gains = column(table, "v(out)")
    magnitudes = [abs(value) for value in gains]
    a0 = magnitudes[0]
    if a0 <= 1 or magnitudes[1] > a0 * 1.01:
        raise MeasureError(f"openloop: the gain at {frequencies[0]:g} Hz is no flat DC gain")
    crossover = first_fall(frequencies, magnitudes, 1 / beta)
    if crossover is None:
        raise MeasureError(f"openloop: the gain never falls through {1 / beta:.4g}")
    return a0, crossover, 1 / beta, phase_lag(frequencies, gains, crossover)


def phase_lag(frequencies, gains, frequency):
    """Phase lag (deg) of A at frequency, unwrapped from the lowest frequency.

    A is positive at DC, so the lag counts from 0.
    """
    lags, previous = [], 0.0
    for value in gains:
        lag = -phase_degrees(value)
        lag += 360 * round((previous - lag) / 360)
        lags.append(lag)
        previous = lag
    logs = [math.log(value) for value in frequencies]
    return value_at(logs, lags, math.log(frequency))


def output_stage(folder):
    """gm2, and R_out and C_out at OUT with the load and network, o1 held."""
    o1 = operating_point(folder, "output", "v(o1)")

    table = read_table(os.path.join(folder, "output_gm.dat"))
    frequencies = column(table, "frequency")
    current = [abs(value) for value in column(table, "vprobe_out#branch")]
    gm2 = value_at(frequencies, current, GM2_HZ)

    table = read_table(os.path.join(folder, "output_admittance.dat"))
    frequencies = column(table, "frequency")
    impedance = column(table, "v(out)")
    if any(value == 0 for value in impedance):
        raise MeasureError("output: OUT did not move under the current drive")
    admittance = [1 / value for value in impedance]
    r_out = 1 / admittance[0].real
    susceptance = value_at(frequencies, [value.imag for value in admittance], ADMITTANCE_HZ)
    c_out = susceptance / (2 * math.pi * ADMITTANCE_HZ)
    return gm2, r_out, c_out, o1


def network(folder):
    table = read_table(os.path.join(folder, "network.dat"))
    beta, beta_plus = last_row(table, ["v(minus_xn)", "v(plus_xp)"])
    return beta, beta_plus


def slew_current(folder):
    """Core current into the held o1 with the inputs 0.3 V apart, each way."""
    path = os.path.join(folder, "slew.dat")
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if [line[0] for line in lines] != ["push", "pull"] or any(len(line) != 2 for line in lines):
        raise MeasureError(f"{path} is unreadable")
    try:
        push, pull = (float(line[1]) for line in lines)
    except ValueError:
        raise MeasureError(f"{path} holds an unreadable number")
    if not all(math.isfinite(value) for value in (push, pull)):
        raise MeasureError(f"{path} holds a non-finite value")
    return abs(push), abs(pull)


def start(folder):
    """Time from the EN edge until the bias runs and OUT is released from REF.

    Also OUT at that moment, from which the loop slews and settles.
    """
    table = read_table(os.path.join(folder, "start.dat"))
    times = column(table, "time")
    drive = column(table, "v(en_drive)")
    release = column(table, "v(xch_mid.xdut.xamp.xout.release)")
    current = column(table, "ib")
    out = column(table, "v(out_mid)")

    edge = crossing(times, drive, 0.5 * max(drive), rising=True)
    final = current[-1]
    if final < IB_FLOOR:
        raise MeasureError(f"start: the bias reference ends at {1e6 * final:.3f} uA, the bias is dead")
    biased = crossing(times, current, START_SHARE * final, rising=True, after=edge)
    released = crossing(times, release, 0.5 * max(release), rising=True, after=edge)
    begin = max(biased, released)
    return begin - edge, value_at(times, out, begin), out[-1]


def crossing(times, values, level, rising, after=None):
    """First time after a given moment at which values cross level."""
    found = common_crossing(times, values, level, rising, after)
    if found is None:
        raise MeasureError(f"no crossing of {level:g} in the data")
    return found


def transistor_bandwidths(folder):
    table = read_table(os.path.join(folder, "closed.dat"))
    begin = read_table(os.path.join(folder, "closed_start.dat"))
    frequencies = column(table, "frequency")
    bandwidth = {}
    for mode in MODES:
        bandwidth[mode] = 0.0
        if ac_measure.started(begin, mode):
            bandwidth[mode] = ac_measure.bandwidth_khz(frequencies, column(table, f"v(out_{mode})"))
    return bandwidth


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def error_pct(model, transistors):
    if transistors <= 0:
        return 100.0
    return 100 * abs(model / transistors - 1)


def figures(channel, transistors, parameters):
    vdd = parameters["vdd"]
    modes = {"c0": 0.0, "mid": vdd / 2, "vdd": vdd}
    model = {mode: channel.bandwidth_hz(vcm) / 1e3 for mode, vcm in modes.items()}
    lines = []
    for mode, name in (("c0", "cm0"), ("mid", "mid"), ("vdd", "vdd")):
        lines += [(f"bw_{name}_khz", model[mode]),
                  (f"transistor_bw_{name}_khz", transistors[mode]),
                  (f"err_{name}_pct", error_pct(model[mode], transistors[mode]))]
    lines += [("ratio_cm0", model["c0"] / model["mid"]),
              ("ratio_vdd", model["vdd"] / model["mid"]),
              ("gain_error_mid_pct", 100 * abs(channel.gain_error(vdd / 2))),
              ("gbw_mhz", channel.gbw_mid / (2 * math.pi * 1e6)),
              ("cc_pf", 1e12 * channel.cc),
              ("p2_mhz", channel.p2 / (2 * math.pi * 1e6)),
              ("p2_output_mhz", channel.p2_output / (2 * math.pi * 1e6)),
              ("gm_mid_us", 1e6 * channel.gm_mid),
              ("gm2_ms", 1e3 * channel.gm2)]

    p = parameters
    step = p["out_final"] - p["out_start"]
    slew = slew_rate(step, p["slew_push"], p["slew_pull"], channel.cc)
    settle = enable_settling(p["t_start"], p["out_start"], p["out_final"], p["slew_push"], p["slew_pull"],
                             channel.cc, 1e3 * model["mid"])
    lines += [("t_start_us", 1e6 * p["t_start"]),
              ("slew_v_per_us", 1e-6 * slew),
              ("settle_us", 1e6 * settle)]

    # CMRR of the rsil ratio mismatch, the median part and 3 sigma
    sigma_delta = network_ratio_sigma()
    lines += [("ratio_sigma_pct", 100 * sigma_delta),
              ("cmrr_typical_db", channel_cmrr_at_sigma(sigma_delta, MEDIAN_NORMAL)),
              ("cmrr_3sigma_db", channel_cmrr_at_sigma(sigma_delta, 3))]
    return lines


def run(folder, header, netlist, vdd, vref):
    for name in ("gm", "openloop", "output", "network"):
        simulate(name, folder, header, netlist)
    sweep_vcm, sweep_gm, gm_mid = gm_sweep(folder)
    beta, beta_plus = network(folder)
    a0, crossover, crossover_gain, crossover_lag = open_loop(folder, beta)
    gm2, r_out, c_out, o1 = output_stage(folder)

    simulate("slew", folder, header, netlist, params={"o1_level": o1})
    simulate("start", folder, header, netlist)
    simulate("closed", folder, header, netlist)
    push, pull = slew_current(folder)
    t_start, out_start, out_final = start(folder)

    # inp high pulls o1 down, so OUT rises on the push current
    parameters = {"vdd": vdd, "vref": vref, "sweep_vcm": sweep_vcm, "sweep_gm": sweep_gm,
                  "gm_mid": gm_mid, "crossover_hz": crossover, "crossover_gain": crossover_gain,
                  "crossover_lag": crossover_lag,
                  "a0_mid": a0, "gm2": gm2, "r_out": r_out, "c_out": c_out, "beta": beta,
                  "beta_plus": beta_plus, "o1_level": o1, "slew_push": push, "slew_pull": pull,
                  "t_start": t_start, "out_start": out_start, "out_final": out_final}
    lines = figures(Channel.from_parameters(parameters), transistor_bandwidths(folder), parameters)
    parameters["figures"] = dict(lines)
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)
    return lines


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))
        lines = run(folder, header, netlist, vdd, vref)
    except (MeasureError, ModelError, RecordError, ValueError) as problem:
        print(f"Error: {problem}")
        sys.exit(1)
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
