# ==============================================================================
# offset.py    Input-referred offset with the step check
# ==============================================================================

import os

from common import GAIN, MeasureError, channel_columns, emit, main, read_table, value_at

MODES      = ("mid", "vdd")
STEP       = 0.6
STEP_LIMIT = 0.02
BEFORE     = 30e-6
AFTER      = 40e-6


def offset_mv(table, mode):
    """Signed offset at vsense = 0; the 30 mV step must move OUT by 0.6 V within 2%."""
    times, out, reference, plus, minus = channel_columns(table, mode)

    out_before = value_at(times, out, BEFORE)
    sense_before = value_at(times, plus, BEFORE) - value_at(times, minus, BEFORE)
    move = value_at(times, out, AFTER) - out_before
    if abs(move / STEP - 1) > STEP_LIMIT:
        raise MeasureError(f"copy {mode}: the 30 mV step moved OUT by {move:.4f} V, not 0.6 V within 2%")

    return 1e3 * ((out_before - value_at(times, reference, BEFORE)) / GAIN - sense_before)


def measure(folder):
    table = read_table(os.path.join(folder, "offset.dat"))
    for mode in MODES:
        emit(f"vos_{mode}_mv", offset_mv(table, mode))


if __name__ == "__main__":
    main(measure)
