# ==============================================================================
# stirail_en.py    Layout of the enable buffer
# ==============================================================================
# Run as: klayout -zz -r layout/stirail_en.py -rd out=build/gds/stirail_en.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw, dummy  # noqa: E402

OUT = globals().get("out", "build/gds/stirail_en.gds")

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------

# The PMOS dummy widens its row, so that the PMOS sources lie beside the NMOS
# units in the channel that both rows share, clear of the NMOS gate and drain
# stubs. With equal rows each source stub lands on a drain stub's column.

# kind, unit size (w, l, ng), units
ROWS = [
    ("nmos", (1, 1, 1), [("xinv1_n", ("VSS", "EN",       "enable_b")),
                         ("xinv2_n", ("VSS", "enable_b", "enable"),   (2, 1, 1))]),
    ("pmos", (2, 1, 1), [("xinv1_p", ("VDD", "EN",       "enable_b"))]
                        + dummy("VDD")
                        + [("xinv2_p", ("VDD", "enable_b", "enable"), (4, 1, 1))]),
]

LEFT_NETS = ["VSS", "VDD", "EN"]


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "EN", "enable", "enable_b"]

draw("stirail_en", ROWS, PORTS, LEFT_NETS, OUT)
