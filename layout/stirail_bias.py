# ==============================================================================
# stirail_bias.py    Layout of the beta-multiplier bias
# ==============================================================================
# Run as: klayout -zz -r layout/stirail_bias.py -rd out=build/gds/stirail_bias.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw, dummy, mos  # noqa: E402

OUT = globals().get("out", "build/gds/stirail_bias.gds")

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# beta multiplier, 1:4 in 5u units with the diode in the middle
BETA_N = {"A": ("xref_n",       ("VSS",       "nbias", "nbias")),
          "B": ("xbeta_n",      ("beta_res",  "nbias", "pbias"))}
LINE_N = {"X": ("xboost",       ("boost_mid", "nbias", "ptop")),
          "P": ("xpcas_n",      ("VSS",       "nbias", "pcas")),
          "T": ("xptop_n",      ("VSS",       "nbias", "ptop"),     (7.5, 2, 1))}
MIRROR_P = {"A": ("xref_p",     ("VDD",       "pbias", "pbias")),
            "B": ("xmirror_p",  ("VDD",       "pbias", "nbias")),
            "C": ("xncas_p",    ("VDD",       "pbias", "ncas"))}
LINE_P = {"T": ("xptop_p",      ("ptop_res",  "ptop",  "ptop"),     (10, 5, 1)),
          "P": ("xpcas_p",      ("pcas_res",  "pcas",  "pcas"),     (10, 5, 1))}

START_N = [
    ("xstart_sense",  ("VSS", "nbias",      "start"),      (10,   2,  2)),
    ("xstartup",      ("VSS", "start",      "pbias"),      (1.25, 1,  1)),
    ("xstart_clear",  ("VSS", "enable_b",   "start"),      (1,    1,  1)),
]
BOOST_N = [
    ("xptop_clear",   ("VSS", "enable_b",   "ptop_low"),   (1,    1,  1)),
    ("xptop_sink",    ("VSS", "nbias",      "ptop_low"),   (1.5,  2,  1)),
    ("xboost_n",      ("VSS", "ptop_low",   "ptop_boost"), (1,    1,  1)),
    ("xboost_switch", ("VSS", "ptop_boost", "boost_mid"),  (2,    1,  1)),
]
SWITCHES_N = [
    ("xoff_nbias",    ("VSS", "enable_b",   "nbias"),      (1,    1,  1)),
    ("xoff_ncas",     ("VSS", "enable_b",   "ncas"),       (1,    1,  1)),
    ("xncas_n",       ("VSS", "ncas",       "ncas"),       (1,    13, 1)),
]
BOOST_P = [
    ("xptop_sense",   ("VDD", "ptop",       "ptop_low"),   (8,    5,  1)),
    ("xboost_p",      ("VDD", "ptop_low",   "ptop_boost"), (2,    1,  1)),
]
SWITCHES_P = [
    ("xoff_pbias",    ("VDD", "enable",     "pbias"),      (2,    1,  1)),
    ("xoff_ptop",     ("VDD", "enable",     "ptop"),       (2,    1,  1)),
    ("xoff_pcas",     ("VDD", "enable",     "pcas"),       (2,    1,  1)),
    ("xstart_switch", ("VDD", "enable_b",   "start_top"),  (1,    1,  1)),
]

LINE_DUMMY = [("dummy", ("VDD", "VDD", "VDD"), (10, 5, 1))]


def chain(device, nets, length):
    """Series segments of one rppd, each (device, (left end, right end), size)."""
    return [(device, (nets[index], nets[index + 1]), (0.5, length)) for index in range(len(nets) - 1)]


def resistor_dummies(lengths):
    return [("dummy", ("VSS", "VSS"), (0.5, length)) for length in lengths]


PCAS = ["VDD"] + [f"pcas_r{index}" for index in range(1, 8)] + ["pcas_res"]
PTOP = ["VDD"] + [f"ptop_r{index}" for index in range(1, 5)] + ["ptop_res"]

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# Each rppd row is one series chain, so the resistor stack is closed by a
# dummy row at each end rather than by dummies within the rows.
#
# The start load lies just above the start-up devices, with its source end on
# start, because every femtofarad on start delays the start-up by about 9 ns
# at ss_cold through the 0.25 uA load. Rows start at the left, beside the
# trunks, so that the tracks stay short. Only start_top, at the load's far
# end, is trunked on the right.

ROWS = [
    ("rppd", (0.5, 38.5),  resistor_dummies([38.5] * 4)),
    ("rppd", (0.5, 38.5),  chain("xres_pcas", PCAS[:5], 38.5)),
    ("rppd", (0.5, 38.5),  chain("xres_pcas", PCAS[4:], 38.5)),
    ("rppd", (0.5, 25.67), chain("xres_ptop", PTOP, 25.67)),
    ("rppd", (0.5, 65),    [("xres_beta", ("beta_res", "VSS"))]),
    ("rppd", (0.5, 65),    resistor_dummies([65])),
    ("nmos", (5, 2, 1),    START_N + BOOST_N + dummy("VSS") + mos("BBABB", BETA_N) + dummy("VSS")
                           + mos("XPTX", LINE_N) + dummy("VSS") + SWITCHES_N),
    ("pmos", (0.5, 200, 1), [("xstart_load", ("start", "VSS", "start_top"))]),
    ("pmos", (5, 2, 1),    BOOST_P + dummy("VDD") + mos("CABBAC", MIRROR_P) + dummy("VDD")
                           + LINE_DUMMY + mos("TPTPT", LINE_P) + LINE_DUMMY + SWITCHES_P),
]

RIGHT_NETS = ["start_top"]


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "enable", "enable_b", "nbias", "pbias", "ptop", "ncas", "pcas"]

NETS = {net for _, _, units in ROWS for unit in units for net in unit[1]}
draw("stirail_bias", ROWS, PORTS, sorted(NETS - set(RIGHT_NETS)), OUT, centred=False)
