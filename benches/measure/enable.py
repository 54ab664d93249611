# ==============================================================================
# enable.py    Settling, excursions and supply draw after the enable edge
# ==============================================================================

import os
import sys

from common import MeasureError, channel_columns, column, emit, is_live, main, mean_over, read_table, value_at

# settling bands, 1% of the final value and of the 2.4 V output span
BAND      = 0.01
SPAN_BAND = 0.024
WINDOW    = 40e-6

# overshoot and dip of a dead channel, the full output span
DEAD_EXCURSION_MV = 2400.0

# bench: its copies, each with whether it is judged after a re-enable
BENCHES = {
    "enable":     (("mid",   False), ("repeat", True), ("mid_minus",   False), ("repeat_minus", True)),
    "enable_cm0": (("first", False), ("repeat", True), ("first_minus", False), ("repeat_minus", True)),
    "enable_vdd": (("first", False), ("repeat", True), ("first_minus", False), ("repeat_minus", True)),
}

# each copy's figures: quantity and unit
COPY_FIGURES = (("settle_span", "us"), ("overshoot_span", "mv"), ("against_span", "mv"),
                ("supply_peak", "ua"), ("charge", "pc"))


def rising_edge(times, drive):
    """Time at which the EN drive first crosses half its final level."""
    level = 0.5 * max(drive)
    for index in range(1, len(times)):
        if drive[index - 1] < level <= drive[index]:
            share = (level - drive[index - 1]) / (drive[index] - drive[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError("EN never rises")


def window(times, drive):
    """The EN edge and the end of the 40 us window after it, which must lie inside the data."""
    edge = rising_edge(times, drive)
    end = edge + WINDOW
    if end > times[-1] * (1 + 1e-9):
        raise MeasureError(f"the run ends {1e6 * (end - times[-1]):.3f} us before the window")
    return edge, min(end, times[-1])


def final_state(times, drive, out, reference, plus, minus):
    """Edge, window end, OUT 40 us after the edge, and whether the channel is live there.

    A channel whose OUT then lies more than 48 mV from REF + 20 vsense is dead.
    """
    edge, end = window(times, drive)
    final = value_at(times, out, end)
    live = is_live(final, *(value_at(times, signal, end) for signal in (reference, plus, minus)))
    return edge, end, final, live


def settle_us(times, drive, out, reference, plus, minus, band=None):
    """Edge to the last exit from the band around OUT 40 us after the edge.

    The band is the half-width in volts, 1% of that final value unless given.
    A dead channel never settled and reads 40 us, so that it fails the row.
    """
    edge, end, final, live = final_state(times, drive, out, reference, plus, minus)
    if not live:
        return 1e6 * WINDOW
    if band is None:
        band = BAND * abs(final)
    last_out = edge
    for time, value in zip(times, out):
        if edge <= time <= end and abs(value - final) > band:
            last_out = time
    return 1e6 * (last_out - edge)


def excursion_mv(times, drive, out, reference, plus, minus, against):
    """Largest excursion of OUT after the edge, along or against the direction of travel.

    Along the travel it is taken beyond the final value, against it from OUT
    at the edge, so that a monotonic approach reads 0 either way. A dead
    channel reads the full span, so that it fails the row.
    """
    edge, end, final, live = final_state(times, drive, out, reference, plus, minus)
    if not live:
        return DEAD_EXCURSION_MV
    after = [value for time, value in zip(times, out) if edge <= time <= end]
    start = value_at(times, out, edge)
    if against:
        excursion = start - min(after) if start <= final else max(after) - start
    else:
        excursion = max(after) - final if start <= final else final - min(after)
    return 1e3 * max(0.0, excursion)


def overshoot_mv(*signals):
    return excursion_mv(*signals, against=False)


def dip_mv(*signals):
    return excursion_mv(*signals, against=True)


def after_fall(times, drive, *signals):
    """The data from EN's first fall on, so that the next rise is the re-enable."""
    level = 0.5 * max(drive)
    for index in range(1, len(times)):
        if drive[index - 1] >= level > drive[index]:
            return [times[index:], drive[index:]] + [signal[index:] for signal in signals]
    raise MeasureError("EN never falls")


def supply_peak_ua(times, drive, current):
    """Largest supply current magnitude from the edge to the end of the window."""
    edge, end = window(times, drive)
    return 1e6 * max(abs(value) for time, value in zip(times, current) if edge <= time <= end)


def charge_pc(times, drive, current, settle):
    """Magnitude of the charge through the supply from the edge to settle us after it."""
    edge, _ = window(times, drive)
    if settle <= 0:
        return 0.0
    duration = 1e-6 * settle
    return 1e12 * abs(mean_over(times, current, edge, edge + duration) * duration)


def copy_signals(table, copy, repeated):
    """Time, EN, OUT, REF, shunt terminals and supply current of copy xch_COPY.

    A re-enabled copy's data start at EN's first fall, so that its next rise
    is the re-enable.
    """
    times, out, reference, plus, minus = channel_columns(table, copy)
    drive = column(table, "v(en_repeat)" if repeated else "v(en_drive)")
    signals = [times, drive, out, reference, plus, minus, column(table, f"i(vsupply_{copy})")]
    return after_fall(*signals) if repeated else signals


def copy_figures(signals):
    times, drive, out, reference, plus, minus, current = signals
    channel = (times, drive, out, reference, plus, minus)
    settle = settle_us(*channel, band=SPAN_BAND)
    return {"settle_span":    settle,
            "overshoot_span": overshoot_mv(*channel),
            "against_span":   dip_mv(*channel),
            "supply_peak":    supply_peak_ua(times, drive, current),
            "charge":         charge_pc(times, drive, current, settle)}


def figures(bench, table):
    results = []

    # +40 mV at mid-rail against 1% of the final value
    if bench == "enable":
        first = copy_signals(table, "mid", False)[:6]
        repeat = copy_signals(table, "repeat", True)[:6]
        results += [("settle_us", settle_us(*first)), ("overshoot_mv", overshoot_mv(*first)),
                    ("dip_mv", dip_mv(*first)),
                    ("settle_repeat_us", settle_us(*repeat)), ("overshoot_repeat_mv", overshoot_mv(*repeat)),
                    ("dip_repeat_mv", dip_mv(*repeat))]

    # worst copy, then each copy
    copies = [(copy, copy_figures(copy_signals(table, copy, repeated))) for copy, repeated in BENCHES[bench]]
    for quantity, unit in COPY_FIGURES:
        results.append((f"{quantity}_{unit}", max(values[quantity] for _, values in copies)))
    for copy, values in copies:
        results += [(f"{quantity}_{copy}_{unit}", values[quantity]) for quantity, unit in COPY_FIGURES]
    return results


def measure(bench, folder):
    for name, value in figures(bench, read_table(os.path.join(folder, f"{bench}.dat"))):
        emit(name, value)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"Error: name one bench of {', '.join(BENCHES)}")
        sys.exit(1)
    main(lambda folder: measure(sys.argv[1], folder))
