# ==============================================================================
# stirail_core.py    Layout of the input and summing core
# ==============================================================================
# Run as: klayout -zz -r layout/stirail_core.py -rd out=build/gds/stirail_core.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw, dummy, mos  # noqa: E402

OUT = globals().get("out", "build/gds/stirail_core.gds")

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# Each row is a list of units, each unit (device, nets). MOS nets are
# (source, gate, drain), resistor nets (left end, right end). A device split
# into units is merged back by LVS. Each input pair shares two rows with its
# switch pair, the second row the first reversed, so that every device of the
# four has its centroid at the middle of the pair of rows.

MIRROR = {"A": ("xmirror_in",  ("mirror_res_in",  "mirror", "fold_bottom_in")),
          "B": ("xmirror_out", ("mirror_res_out", "mirror", "fold_bottom_out"))}
CASCODE_N = {"A": ("xcas_n_in",  ("fold_bottom_in",  "ncas", "mirror")),
             "B": ("xcas_n_out", ("fold_bottom_out", "ncas", "o1"))}
INPUT_N = {"A": ("xn_inp",        ("tail_n",   "inp", "fold_top_out")),
           "B": ("xn_inn",        ("tail_n",   "inn", "fold_top_in")),
           "C": ("xswitch_n_inp", ("switch_n", "inp", "tail_p")),
           "E": ("xswitch_n_inn", ("switch_n", "inn", "tail_p"))}
TAIL_N = {"T": ("xtail_n",        ("VSS", "nbias", "tail_n")),
          "S": ("xtail_switch_n", ("VSS", "nbias", "switch_n"))}
TAIL_P = {"T": ("xtail_p",        ("VDD", "pbias", "tail_p")),
          "S": ("xtail_switch_p", ("VDD", "pbias", "switch_p"))}
INPUT_P = {"A": ("xp_inp",        ("tail_p",   "inp", "fold_bottom_out")),
           "B": ("xp_inn",        ("tail_p",   "inn", "fold_bottom_in")),
           "C": ("xswitch_p_inp", ("switch_p", "inp", "tail_n")),
           "E": ("xswitch_p_inn", ("switch_p", "inn", "tail_n"))}
CASCODE_P = {"A": ("xcas_p_in",  ("fold_top_in",  "pcas", "mirror")),
             "B": ("xcas_p_out", ("fold_top_out", "pcas", "o1"))}
TOP = {"A": ("xtop_in",  ("top_res_in",  "ptop", "fold_top_in")),
       "B": ("xtop_out", ("top_res_out", "ptop", "fold_top_out"))}

# kind, unit size (w, l, ng for MOS, w, l for rppd), units
ROWS = [
    ("rppd", (4, 115), [("xres_mirror_in", ("mirror_res_in", "mirror_in_middle"))]),
    ("rppd", (4, 115), [("xres_mirror_out", ("mirror_res_out", "mirror_out_middle"))]),
    ("rppd", (4, 115), [("xres_mirror_out", ("VSS", "mirror_out_middle"))]),
    ("rppd", (4, 115), [("xres_mirror_in", ("VSS", "mirror_in_middle"))]),
    ("nmos", (20, 7, 1),   dummy("VSS") + mos("ABBAABBA", MIRROR) + dummy("VSS")),
    ("nmos", (20, 1, 4),   mos("ABBA", CASCODE_N)),
    ("nmos", (1.7, 12, 1), dummy("VSS") + mos("CEACEBEC", INPUT_N) + dummy("VSS")),
    ("nmos", (1.7, 12, 1), dummy("VSS") + mos("CEBECAEC", INPUT_N) + dummy("VSS")),
    ("nmos", (5, 2, 1),    dummy("VSS") + mos("TSTSTST", TAIL_N) + dummy("VSS")),
    ("pmos", (10, 2, 1),   dummy("VDD") + mos("TSTSTST", TAIL_P) + dummy("VDD")),
    ("pmos", (7, 12, 1),   dummy("VDD") + mos("CEACEBEC", INPUT_P) + dummy("VDD")),
    ("pmos", (7, 12, 1),   dummy("VDD") + mos("CEBECAEC", INPUT_P) + dummy("VDD")),
    ("pmos", (20, 0.5, 2), mos("ABBA", CASCODE_P)),
    ("pmos", (10, 5, 1),  dummy("VDD") + mos("ABBAABBAABBAABBAABBA", TOP) + dummy("VDD")),
    ("rppd", (6, 115), [("xres_top_in", ("top_res_in", "top_in_1"))]),
    ("rppd", (6, 115), [("xres_top_out", ("top_res_out", "top_out_1"))]),
    ("rppd", (6, 115), [("xres_top_out", ("top_out_2", "top_out_1"))]),
    ("rppd", (6, 115), [("xres_top_in", ("top_in_2", "top_in_1"))]),
    ("rppd", (6, 115), [("xres_top_in", ("top_in_2", "top_in_3"))]),
    ("rppd", (6, 115), [("xres_top_out", ("top_out_2", "top_out_3"))]),
    ("rppd", (6, 115), [("xres_top_out", ("VDD", "top_out_3"))]),
    ("rppd", (6, 115), [("xres_top_in", ("VDD", "top_in_3"))]),
]

LEFT_NETS = ["inp", "inn", "VSS", "VDD"]


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "inp", "inn", "o1", "nbias", "pbias", "ptop", "ncas", "pcas"]

draw("stirail_core", ROWS, PORTS, LEFT_NETS, OUT)
