# ==============================================================================
# test_enable.py    Known answers for the three enable decks' script
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from test_measure import CASES, MEASURE, ROOT, linear_times, write_table

import enable    # noqa: E402

from common import MeasureError  # noqa: E402

BENCHES = ("enable", "enable_cm0", "enable_vdd")
SCRIPT  = os.path.join(MEASURE, "enable.py")

STEP        = 10e-9
STOP        = 54.2e-6
FIRST_EDGE  = 5e-6
REPEAT_EDGE = 14e-6
REFERENCE   = 1.5
CENTRE      = 1.65

# EN steps between the samples 10 ns before and at its nominal time, so the
# half-level crossing, and with it every window, starts 5 ns early
EDGE_LEAD = 5e-9

# time constants in units of tau to enter the band from 0.8 V away:
# 24 mV, and 1% of a 2.3 V final value
SPAN_CONSTANTS  = math.log(0.8 / 0.024)
FINAL_CONSTANTS = math.log(0.8 / 0.023)


# ------------------------------------------------------------------------------
# Tables in the layout of the enable decks
# ------------------------------------------------------------------------------

def copy_case(times, repeated, sense=1, tau=0.5e-6, dip=0.0, overshoot=0.0, pulse=None, dead=False):
    """OUT, REF, shunt terminals and supply current of one copy.

    OUT rests at REF and approaches REF + 20 vsense from the judged edge with
    time constant tau, so it travels 0.8 V up for sense 1 and down for -1.
    dip moves it against the travel from 0.1 to 0.3 us after the edge, and
    overshoot beyond the final value from 20 to 20.2 us. pulse is the height
    and width of a rectangular supply current from 0.5 us after the edge.
    Neither a 5 mA spike at 1.5 us nor, in a re-enabled copy, a 0.5 V
    overshoot after its first edge at 2 us may count.
    """
    edge = REPEAT_EDGE if repeated else FIRST_EDGE
    final = REFERENCE + 0.8 * sense
    out, current = [], []
    for t in times:
        since = t - edge
        if dead or since < -STEP / 2:
            value = REFERENCE
            if repeated and 2.5e-6 <= t < 3e-6:
                value = final + 0.5 * sense
            elif repeated and 2e-6 <= t < 13e-6:
                value = final
        elif 0.1e-6 <= since < 0.3e-6 and dip:
            value = REFERENCE - dip * sense
        elif 20e-6 <= since < 20.2e-6 and overshoot:
            value = final + overshoot * sense
        else:
            value = final - 0.8 * sense * math.exp(-max(since, 0.0) / tau)
        out.append(value)

        draw = 5e-3 if 1.5e-6 <= t < 1.6e-6 else 1e-9
        if pulse and 0.5e-6 - STEP / 2 <= since < 0.5e-6 + pulse[1] - STEP / 2:
            draw += pulse[0]
        current.append(-draw)
    count = len(times)
    return (out, [REFERENCE] * count, [CENTRE + 0.02 * sense] * count, [CENTRE - 0.02 * sense] * count,
            current)


def deck_table(folder, bench, cases=None, stop=STOP, drop=(), repeat_falls=True):
    """The bench's data file; cases holds copy_case's settings, one a copy in the bench's order."""
    times = linear_times(stop, STEP)
    first = [3.3 if t > FIRST_EDGE - STEP / 2 else 0.0 for t in times]
    repeat = [3.3 if t > 2e-6 - STEP / 2 and (t < 13e-6 - STEP / 2 or t > REPEAT_EDGE - STEP / 2
                                              or not repeat_falls) else 0.0 for t in times]
    columns = [("v(en_drive)", first), ("v(en_repeat)", repeat)]
    if cases is None:
        cases = default_cases()
    for (copy, repeated), case in zip(enable.BENCHES[bench], cases):
        out, reference, plus, minus, current = copy_case(times, repeated, **case)
        columns += [(f"v(out_{copy})", out), (f"v(xch_{copy}.ref)", reference), (f"v(xch_{copy}.inp)", plus),
                    (f"v(xch_{copy}.inn)", minus), (f"i(vsupply_{copy})", current)]
    columns = [(name, values) for name, values in columns if name not in drop]
    return write_table(folder / f"{bench}.dat", ("time", times), columns)


def default_cases(**settings):
    return [dict(sense=sense, **settings) for sense in (1, 1, -1, -1)]


def printed(bench, folder, capsys):
    enable.measure(bench, str(folder))
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def copies(bench):
    return [copy for copy, _ in enable.BENCHES[bench]]


# ------------------------------------------------------------------------------
# Settling into the span's band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_span_settling_of_exponentials(tmp_path, capsys, bench):
    taus = (0.4e-6, 0.6e-6, 1.0e-6, 0.8e-6)
    deck_table(tmp_path, bench, [dict(sense=case["sense"], tau=tau) for case, tau in zip(default_cases(), taus)])
    figures = printed(bench, tmp_path, capsys)
    for copy, tau in zip(copies(bench), taus):
        expected = 1e6 * (EDGE_LEAD + tau * SPAN_CONSTANTS)
        assert figures[f"settle_span_{copy}_us"] == pytest.approx(expected, abs=0.015)
    assert figures["settle_span_us"] == pytest.approx(1e6 * (EDGE_LEAD + 1.0e-6 * SPAN_CONSTANTS), abs=0.015)


def test_span_band_is_not_the_final_values(tmp_path, capsys):
    # 1% of 0.7 V would take 4.74 tau, 1% of 2.3 V 3.55 tau
    deck_table(tmp_path, "enable", default_cases(tau=1e-6))
    figures = printed("enable", tmp_path, capsys)
    assert figures["settle_span_mid_minus_us"] == pytest.approx(0.005 + SPAN_CONSTANTS, abs=0.015)
    assert figures["settle_span_mid_us"] == pytest.approx(0.005 + SPAN_CONSTANTS, abs=0.015)
    assert figures["settle_us"] == pytest.approx(0.005 + FINAL_CONSTANTS, abs=0.015)


def test_mid_rail_figures_keep_their_meaning(tmp_path, capsys):
    cases = default_cases(tau=0.5e-6)
    cases[0].update(tau=1e-6, overshoot=0.12, dip=0.09)
    cases[1].update(dip=0.18)
    cases[2].update(overshoot=0.2)
    deck_table(tmp_path, "enable", cases)
    figures = printed("enable", tmp_path, capsys)
    # the overshoot leaves the 23 mV band until 20.2 us after the edge
    assert figures["settle_us"] == pytest.approx(20.2, abs=0.015)
    assert figures["overshoot_mv"] == pytest.approx(120, abs=0.5)
    assert figures["dip_mv"] == pytest.approx(90, abs=0.5)
    assert figures["settle_repeat_us"] == pytest.approx(0.005 + 0.5 * FINAL_CONSTANTS, abs=0.015)
    assert figures["overshoot_repeat_mv"] == 0
    assert figures["dip_repeat_mv"] == pytest.approx(180, abs=0.5)
    # the minus copy is no part of the mid-rail rows
    assert figures["overshoot_span_mv"] == pytest.approx(200, abs=0.5)


# ------------------------------------------------------------------------------
# Excursions along and against the travel
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_excursions_of_rising_and_falling_copies(tmp_path, capsys, bench):
    cases = default_cases()
    cases[0].update(overshoot=0.15)
    cases[1].update(dip=0.2)
    cases[2].update(overshoot=0.12)
    cases[3].update(dip=0.18)
    deck_table(tmp_path, bench, cases)
    figures = printed(bench, tmp_path, capsys)
    first, repeat, first_minus, repeat_minus = copies(bench)
    expected = {first: (150, 0), repeat: (0, 200), first_minus: (120, 0), repeat_minus: (0, 180)}
    for copy, (along, against) in expected.items():
        assert figures[f"overshoot_span_{copy}_mv"] == pytest.approx(along, abs=0.5)
        assert figures[f"against_span_{copy}_mv"] == pytest.approx(against, abs=0.5)
    assert figures["overshoot_span_mv"] == pytest.approx(150, abs=0.5)
    assert figures["against_span_mv"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("bench", BENCHES)
def test_monotonic_copies_read_zero(tmp_path, capsys, bench):
    deck_table(tmp_path, bench)
    figures = printed(bench, tmp_path, capsys)
    assert figures["overshoot_span_mv"] == 0
    assert figures["against_span_mv"] == 0


# ------------------------------------------------------------------------------
# Worst copy
# ------------------------------------------------------------------------------

# The overshoots stay inside the 24 mV band, so they leave the settling alone.
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_copy_in_both_orders(tmp_path, capsys, reverse):
    taus = [1.0e-6, 0.4e-6, 0.5e-6, 0.6e-6]
    overshoots = [0.02, 0.01, 0.005, 0.0]
    dips = [0.25, 0.1, 0.05, 0.15]
    pulses = [(900e-6, 1e-6), (300e-6, 1e-6), (500e-6, 0.5e-6), (200e-6, 2e-6)]
    settings = list(zip(taus, overshoots, dips, pulses))
    if reverse:
        settings.reverse()
    cases = [dict(sense=case["sense"], tau=tau, overshoot=overshoot, dip=dip, pulse=pulse)
             for case, (tau, overshoot, dip, pulse) in zip(default_cases(), settings)]
    deck_table(tmp_path, "enable_cm0", cases)
    figures = printed("enable_cm0", tmp_path, capsys)
    assert figures["settle_span_us"] == pytest.approx(0.005 + SPAN_CONSTANTS, abs=0.015)
    assert figures["overshoot_span_mv"] == pytest.approx(20, abs=0.5)
    assert figures["against_span_mv"] == pytest.approx(250, abs=0.5)
    assert figures["supply_peak_ua"] == pytest.approx(900, rel=1e-3)
    assert figures["charge_pc"] == pytest.approx(900, rel=0.01)
    held = "first" if not reverse else "repeat_minus"
    assert figures[f"supply_peak_{held}_ua"] == pytest.approx(900, rel=1e-3)


def test_dead_copy_fails_every_row(tmp_path, capsys):
    cases = default_cases(pulse=(500e-6, 1e-6))
    cases[2].update(dead=True)
    deck_table(tmp_path, "enable_vdd", cases)
    figures = printed("enable_vdd", tmp_path, capsys)
    assert figures["settle_span_us"] == 40
    assert figures["overshoot_span_mv"] == 2400
    assert figures["against_span_mv"] == 2400
    assert figures["settle_span_first_minus_us"] == 40
    assert figures["settle_span_first_us"] < 4
    # the whole 40 us window counts toward the dead copy's charge
    assert figures["charge_first_minus_pc"] == pytest.approx(500 + 40e-6 * 1e-9 * 1e12, rel=0.01)


# ------------------------------------------------------------------------------
# Supply current and charge
# ------------------------------------------------------------------------------

def pulse_case(sign=-1):
    """800 uA for 1 us from 5.995 us, a 5 mA spike before the EN edge and one after its window.

    The trapezoid rule places the pulse's edges half a sample before its
    first and last samples, at 5.995 and 6.995 us. EN crosses at 4.995 us.
    """
    times = linear_times(50e-6, STEP)
    drive = [3.3 if t > FIRST_EDGE - STEP / 2 else 0.0 for t in times]
    current = []
    for t in times:
        value = 800e-6 if 6e-6 - STEP / 2 <= t < 7e-6 - STEP / 2 else 0.0
        if 2e-6 <= t < 2.1e-6 or 46e-6 <= t < 46.1e-6:
            value = 5e-3
        current.append(sign * value)
    return times, drive, current


@pytest.mark.parametrize("sign", [-1, 1])
def test_peak_of_a_rectangular_pulse(sign):
    assert enable.supply_peak_ua(*pulse_case(sign)) == pytest.approx(800, rel=1e-6)


@pytest.mark.parametrize("settle, charge", [(3.0, 800), (1.5, 400), (0.5, 0), (0.0, 0)])
def test_charge_of_a_rectangular_pulse(settle, charge):
    assert enable.charge_pc(*pulse_case(), settle) == pytest.approx(charge, rel=1e-3, abs=0.5)


def test_charge_and_peak_in_the_table(tmp_path, capsys):
    # settles at 0.005 + 0.5 x 3.507 = 1.758 us, partway through the last pulse
    pulses = [(600e-6, 1e-6), (400e-6, 0.5e-6), (700e-6, 0.2e-6), (100e-6, 4e-6)]
    cases = [dict(sense=case["sense"], tau=0.5e-6, pulse=pulse) for case, pulse in zip(default_cases(), pulses)]
    deck_table(tmp_path, "enable", cases)
    figures = printed("enable", tmp_path, capsys)
    settle = 0.005 + 0.5 * SPAN_CONSTANTS
    expected = {"mid": (600, 600), "repeat": (400, 200), "mid_minus": (700, 140),
                "repeat_minus": (100, 100 * (settle - 0.505))}
    for copy, (peak, charge) in expected.items():
        assert figures[f"supply_peak_{copy}_ua"] == pytest.approx(peak, rel=1e-3)
        assert figures[f"charge_{copy}_pc"] == pytest.approx(charge, rel=0.01)
    assert figures["supply_peak_ua"] == pytest.approx(700, rel=1e-3)
    assert figures["charge_pc"] == pytest.approx(600, rel=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, name", [("enable_cm0", "i(vsupply_repeat_minus)"),
                                         ("enable_vdd", "v(out_first)"),
                                         ("enable", "v(xch_mid_minus.inn)"),
                                         ("enable", "v(en_repeat)"),
                                         ("enable_cm0", "v(en_drive)")])
def test_missing_column_fails(tmp_path, bench, name):
    deck_table(tmp_path, bench, drop=(name,))
    with pytest.raises(MeasureError, match=re.escape(f"{name} missing")):
        enable.measure(bench, str(tmp_path))


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_file_fails(tmp_path, bench):
    with pytest.raises(MeasureError, match="missing data file"):
        enable.measure(bench, str(tmp_path))


def test_re_enabled_copy_without_a_fall_fails(tmp_path):
    deck_table(tmp_path, "enable_vdd", repeat_falls=False)
    with pytest.raises(MeasureError, match="never falls"):
        enable.measure("enable_vdd", str(tmp_path))


def test_run_ending_inside_the_window_fails(tmp_path):
    deck_table(tmp_path, "enable_cm0", stop=50e-6)
    with pytest.raises(MeasureError, match="before the window"):
        enable.measure("enable_cm0", str(tmp_path))


def test_non_finite_current_fails(tmp_path):
    path = deck_table(tmp_path, "enable")
    lines = path.read_text().splitlines()
    fields = lines[900].split()
    fields[-1] = "nan"
    lines[900] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-finite"):
        enable.measure("enable", str(tmp_path))


def run_script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)


def test_script_on_a_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "enable_garbled.dat"), tmp_path / "enable_cm0.dat")
    result = run_script(tmp_path, "enable_cm0")
    assert result.returncode != 0
    assert result.stdout.startswith("Error") and "unreadable number" in result.stdout


@pytest.mark.parametrize("arguments", [(), ("supply",), ("enable", "enable_cm0")])
def test_script_without_one_known_bench_fails(tmp_path, arguments):
    deck_table(tmp_path, "enable")
    result = run_script(tmp_path, *arguments)
    assert result.returncode != 0 and result.stdout.startswith("Error")


# ------------------------------------------------------------------------------
# Figures that the configuration names
# ------------------------------------------------------------------------------

def configuration():
    with open(os.path.join(ROOT, "signoff", "stirail.toml"), "rb") as handle:
        own = tomllib.load(handle)
    with open(os.path.join(ROOT, "signoff", "stirail.limits.toml"), "rb") as handle:
        locked = tomllib.load(handle)
    return own["bench"], own["spec"] + locked["spec"]


@pytest.mark.parametrize("bench", BENCHES)
def test_script_prints_every_figure_the_configuration_names(tmp_path, bench):
    deck_table(tmp_path, bench)
    result = run_script(tmp_path, bench)
    assert result.returncode == 0, result.stdout
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert len(names) == len(set(names))

    benches, rows = configuration()
    entry = next(item for item in benches if item["name"] == bench)
    assert entry["post"].split()[-1] == bench
    assert set(entry["as_printed"]) <= set(names)
    assert {name for name in names if name.endswith("_mv")} == set(entry["as_printed"])
    figures = [row["figure"].split(".", 1)[1] for row in rows if row["figure"].split(".", 1)[0] == bench]
    assert figures and set(figures) <= set(names)


# ------------------------------------------------------------------------------
# Decks against the script
# ------------------------------------------------------------------------------

def deck_lines(bench):
    """The deck's lines with continuations joined."""
    lines = []
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_writes_what_the_script_reads(bench):
    lines = deck_lines(bench)
    written = [line.split() for line in lines if line.startswith("wrdata ")]
    assert len(written) == 1 and written[0][1] == f"{bench}.dat"
    expected = ["v(en_drive)", "v(en_repeat)"]
    for copy, repeated in enable.BENCHES[bench]:
        expected += [f"v(out_{copy})", f"v(xch_{copy}.ref)", f"v(xch_{copy}.inp)", f"v(xch_{copy}.inn)",
                     f"i(vsupply_{copy})"]
    assert sorted(written[0][2:]) == sorted(expected)

    fields = {line.split()[0]: line.split() for line in lines if line and not line.startswith(("*", "."))}
    for copy, repeated in enable.BENCHES[bench]:
        instance = fields[f"xch_{copy}"]
        assert instance[1] == f"vdd_{copy}" and instance[3] == ("en_repeat" if repeated else "en_drive")
        assert fields[f"vsupply_{copy}"][1] == f"vdd_{copy}" and "{vdd})" in fields[f"vsupply_{copy}"][-1]
        assert fields[f"iload_{copy}"][-1] == ("-4" if copy.endswith("_minus") else "4")
