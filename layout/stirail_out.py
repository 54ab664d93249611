# ==============================================================================
# stirail_out.py    Layout of the output stage and its enable sequence
# ==============================================================================
# Run as: klayout -zz -r layout/stirail_out.py -rd out=build/gds/stirail_out.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw, dummy, mos  # noqa: E402

OUT = globals().get("out", "build/gds/stirail_out.gds")

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# MOS nets are (source, gate, drain), resistor nets (left end, right end), MIM
# nets (top plate, bottom plate). The source bias's n pair is one row of
# 7.5u x 3u units with the diode in the middle of the eight beta units, and
# every PMOS on source_gate shares one row with its diode.

SOURCE_N = {"B": ("xsource_beta_n",      ("source_res", "source_nbias", "source_gate")),
            "R": ("xsource_ref_n",       ("VSS",        "source_nbias", "source_nbias")),
            "S": ("xsource_start_sense", ("VSS",        "source_nbias", "source_start"))}

ROWS = [
    # source bias resistor, eight segments, a dummy at each end
    ("rsil", (0.5, 92.5), [("dummy", ("VSS", "VSS"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_8", ("VSS", "source_res_7"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_7", ("source_res_7", "source_res_6"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_6", ("source_res_6", "source_res_5"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_5", ("source_res_5", "source_res_4"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_4", ("source_res_4", "source_res_3"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_3", ("source_res_3", "source_res_2"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_2", ("source_res_2", "source_res_1"))]),
    ("rsil", (0.5, 92.5), [("xsource_res_1", ("source_res_1", "source_res"))]),
    ("rsil", (0.5, 92.5), [("dummy", ("VSS", "VSS"))]),

    # source bias n pair and its start-up sense
    ("nmos", (7.5, 3, 1), dummy("VSS") + mos("BBBBRBBBBS", SOURCE_N) + dummy("VSS")),

    # level shift, driver and start-up kick
    ("nmos", (80, 1, 16), [
        ("xfollow_src",  ("VSS",   "nbias", "drive"), (20, 2, 4)),
        ("xfollow",      ("drive", "o1",    "VDD"),   (10, 1, 2)),
        ("xdriver",      ("VSS",   "drive", "out")),
        ("xsource_kick", ("VSS",   "nbias", "source_kick"), (5, 2, 1)),
    ]),

    # park switch and the replica
    ("nmos", (30, 1, 3), [
        ("xpark",               ("ref",           "park",          "out")),
        ("xreplica_cut",        ("VSS",           "park",          "replica_tail"),  (10, 1, 1)),
        ("xreplica_driver",     ("replica_tail",  "replica_drive", "replica_o1"),    (8, 1, 2)),
        ("xreplica_follow_src", ("replica_tail",  "nbias",         "replica_drive"), (2, 2, 1)),
        ("xreplica_follow",     ("replica_drive", "replica_o1",    "VDD"),           (1, 1, 1)),
        ("xpreset_n",           ("replica_o1",    "park",          "o1"),            (4, 1, 1)),
    ]),

    # power-down, ready, hold and release logic
    ("nmos", (1, 1, 1), [
        ("xoff_o1",           ("VSS", "enable_b",     "o1")),
        ("xsource_startup",   ("source_kick", "source_start", "source_gate")),
        ("xsource_off_nbias", ("VSS", "hold",         "source_nbias")),
        ("xsource_off_start", ("VSS", "hold",         "source_start")),
        ("xready_load",       ("VSS", "nbias",        "ready"),        (1, 2, 1)),
        ("xready_clear",      ("VSS", "enable_b",     "ready")),
        ("xhold_n",           ("VSS", "ready",        "hold")),
        ("xhold",             ("VSS", "hold",         "drive")),
        ("xsettle_load",      ("VSS", "nbias",        "source_ready"), (1, 2, 1)),
        ("xsettle_clear",     ("VSS", "hold",         "source_ready")),
        ("xdelay_clear",      ("VSS", "hold",         "delay")),
        ("xdelay_n",          ("VSS", "delay",        "delay_b"),      (1, 2, 1)),
        ("xwait_n",           ("VSS", "source_ready", "source_wait")),
        ("xrelease_na",       ("VSS", "source_wait",  "release")),
        ("xrelease_nb",       ("VSS", "delay_b",      "release")),
        ("xpark_n",           ("VSS", "release",      "park")),
    ]),

    # source line and every copy of it
    ("pmos", (10, 2, 1), dummy("VDD") + [
        ("xsource_mirror_p", ("VDD", "source_gate", "source_nbias"), (5, 2, 1)),
        ("xsource_ref_p",    ("VDD", "source_gate", "source_gate"),  (20, 2, 2)),
        ("xload",            ("VDD", "source_gate", "out"),          (230, 2, 23)),
        ("xreplica_load",    ("VDD", "source_gate", "replica_o1"),   (23, 2, 2)),
        ("xsettle_sense",    ("VDD", "source_gate", "source_ready")),
        ("xdelay_src",       ("VDD", "source_gate", "delay"),        (12, 2, 1)),
    ] + dummy("VDD")),

    # start-up load, switches and logic
    ("pmos", (2, 1, 1), [
        ("xsource_start_load", ("VDD",        "pbias",        "source_start"), (1, 2, 1)),
        ("xsource_off_gate",   ("VDD",        "ready",        "source_gate")),
        ("xready_sense",       ("VDD",        "pbias",        "ready"),        (10, 2, 1)),
        ("xhold_p",            ("VDD",        "ready",        "hold")),
        ("xdelay_p",           ("VDD",        "delay",        "delay_b"),      (3, 2, 1)),
        ("xwait_p",            ("VDD",        "source_ready", "source_wait")),
        ("xrelease_pb",        ("VDD",        "delay_b",      "release_mid"),  (4, 1, 1)),
        ("xrelease_pa",        ("release_mid", "source_wait", "release"),      (4, 1, 1)),
        ("xpark_p",            ("VDD",        "release",      "park")),
        ("xreplica_clamp",     ("VDD",        "park",         "replica_o1"),   (1, 5, 1)),
        ("xpreset_p",          ("replica_o1", "release",      "o1"),           (10, 1, 2)),
    ]),

    # miller and delay capacitors
    ("cmim", (18.6, 18.6), [
        ("xcomp",      ("o1",    "out")),
        ("xdelay_cap", ("delay", "VSS"), (18.5, 18.5)),
    ]),
]

LEFT_NETS = ["out", "ref", "VSS", "VDD"]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "o1", "out", "ref", "nbias", "pbias", "enable_b"]

# o1 is the high-impedance node, so its wires keep clear of the others
draw("stirail_out", ROWS, PORTS, LEFT_NETS, OUT, tie_sources=True, quiet=["o1"])
