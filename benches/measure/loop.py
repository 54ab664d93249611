# ==============================================================================
# loop.py    Loop gain and phase margin from the Tian probe
# ==============================================================================

import math
import os

from common import MeasureError, column, emit, first_fall, ideal_out, is_live, main, phase_degrees, read_table

MODES  = ("c0", "mid", "vdd")
LEVELS = ("n", "z", "p")


def return_ratio(amp_voltage, out_voltage, probe_current):
    """Tian's combination of the voltage and the current injection."""
    voltage_ratio = -amp_voltage / out_voltage
    network_share = -probe_current
    current_ratio = (1 - network_share) / network_share
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unwrapped_phase(values):
    phases = [phase_degrees(values[0])]
    for value in values[1:]:
        step = phase_degrees(value) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def phase_margin(frequencies, loop_gain):
    """Phase margin at the first unity crossing of |T|."""
    magnitudes = [abs(value) for value in loop_gain]
    if magnitudes[0] <= 1:
        raise MeasureError("loop gain is under 1 at the lowest frequency")
    crossover = first_fall(frequencies, magnitudes, 1.0)
    if crossover is None:
        raise MeasureError("loop gain never falls through 1")
    phases = unwrapped_phase(loop_gain)
    for index in range(1, len(frequencies)):
        if frequencies[index] >= crossover:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(crossover / low) / math.log(high / low)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return crossover, 180 + phase - 360 * round(phases[0] / 360)
    raise MeasureError("crossover lies outside the data")


def check_live(operating_point, copy):
    """OUT must sit at REF + 20 vsense, or the loop figures describe a dead channel."""
    out, reference, plus, minus = (column(operating_point, name)[0] for name in (
        f"v(out_{copy})", "v(ref_source)", f"v(xch_{copy}.inp)", f"v(xch_{copy}.inn)"))
    if not is_live(out, reference, plus, minus):
        expected = ideal_out(reference, plus, minus)
        raise MeasureError(f"copy {copy} has OUT at {out:.4f} V, expected {expected:.4f} V")


def figures(operating_point, voltage, current):
    frequencies = column(voltage, "frequency")
    if column(current, "frequency") != frequencies:
        raise MeasureError("the two injections have different frequencies")
    margins = {}
    for mode in MODES:
        for level in LEVELS:
            copy = mode + level
            check_live(operating_point, copy)
            loop_gain = [return_ratio(a, o, i) for a, o, i in zip(
                column(voltage, f"v(amp_{copy})"), column(voltage, f"v(out_{copy})"),
                column(current, f"i(vprobe_{copy})"))]
            margins[copy] = phase_margin(frequencies, loop_gain)
    lines = []
    for level in LEVELS:
        for mode, name in zip(MODES, ("pm_cm0_deg", "pm_mid_deg", "pm_vdd_deg")):
            lines.append((name, margins[mode + level][1]))
    for copy, (crossover, _) in margins.items():
        lines.append((f"crossover_{copy}_khz", crossover / 1e3))
    return lines


def measure(folder):
    operating_point = read_table(os.path.join(folder, "loop_op.dat"))
    voltage = read_table(os.path.join(folder, "loop_voltage.dat"))
    current = read_table(os.path.join(folder, "loop_current.dat"))
    for name, value in figures(operating_point, voltage, current):
        emit(name, value)


if __name__ == "__main__":
    main(measure)
