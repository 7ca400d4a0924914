"""Device table and floorplan of loop_core, shared by the KLayout and gdstk steps."""

import math

# DEVICE TABLE
# Sizes and nets as in cells/loop_core.sp, widths in um over all fingers: name: (model, w, l, ng, d, g, s, b)
MOS = {
    "m1p": ("pmos", 36, 0.5, 4, "OUTN", "X1P", "SRC1", "SRC1"),
    "m1n": ("pmos", 36, 0.5, 4, "OUTP", "X1N", "SRC1", "SRC1"),
    "m2p": ("pmos", 36, 0.5, 4, "OUTN", "X2P", "SRC2", "SRC2"),
    "m2n": ("pmos", 36, 0.5, 4, "OUTP", "X2N", "SRC2", "SRC2"),
    "st1": ("pmos", 4, 0.13, 1, "SRC1", "S1OFF", "TAIL", "VDDA"),
    "st2": ("pmos", 4, 0.13, 1, "SRC2", "S2OFF", "TAIL", "VDDA"),
    "lp": ("nmos", 4, 0.13, 1, "LOADP", "TAILON", "VSSA", "VSSA"),
    "ln": ("nmos", 4, 0.13, 1, "LOADN", "TAILON", "VSSA", "VSSA"),
    "cp": ("nmos", 1, 0.13, 1, "OUTP", "TAILOFF", "VCM", "VSSA"),
    "cn": ("nmos", 1, 0.13, 1, "OUTN", "TAILOFF", "VCM", "VSSA"),
    "bp": ("nmos", 16, 2, 16, "OUTP", "NG", "VSSA", "VSSA"),
    "bn": ("nmos", 16, 2, 16, "OUTN", "NG", "VSSA", "VSSA"),
    "tail": ("pmos", 54, 0.5, 8, "TAIL", "PB", "VDDA", "VDDA"),
    "diode": ("pmos", 13.5, 0.5, 2, "REP", "PB", "VDDA", "VDDA"),
    "rsw": ("pmos", 1, 0.13, 1, "REP", "VSSA", "REPS", "VDDA"),
    "rep": ("pmos", 18, 0.5, 2, "PB", "VCM", "REPS", "REPS"),
    "sw": ("nmos", 2, 0.13, 1, "PB", "TAILON", "CASD", "VSSA"),
    "dump": ("nmos", 2, 0.13, 1, "VDDA", "TAILOFF", "CASD", "VSSA"),
    "off": ("pmos", 1, 0.13, 1, "PB", "TAILON", "VDDA", "VDDA"),
    "nref": ("nmos", 8, 2, 8, "NG", "NG", "VSSA", "VSSA"),
    "cref": ("nmos", 8, 0.5, 2, "IBIAS", "IBIAS", "NG", "VSSA"),
    "nfix": ("nmos", 24, 2, 24, "SUM", "NG", "VSSA", "VSSA"),
    "n0": ("nmos", 1, 2, 1, "D0", "NG", "VSSA", "VSSA"),
    "n1": ("nmos", 2, 2, 2, "D1", "NG", "VSSA", "VSSA"),
    "n2": ("nmos", 4, 2, 4, "D2", "NG", "VSSA", "VSSA"),
    "n3": ("nmos", 8, 2, 8, "D3", "NG", "VSSA", "VSSA"),
    "n4": ("nmos", 16, 2, 16, "D4", "NG", "VSSA", "VSSA"),
    "cas": ("nmos", 36, 0.5, 9, "CASD", "IBIAS", "SUM", "VSSA"),
    "s0": ("nmos", 1, 0.13, 1, "SUM", "G0", "D0", "VSSA"),
    "s1": ("nmos", 1, 0.13, 1, "SUM", "G1", "D1", "VSSA"),
    "s2": ("nmos", 1, 0.13, 1, "SUM", "G2", "D2", "VSSA"),
    "s3": ("nmos", 1, 0.13, 1, "SUM", "G3", "D3", "VSSA"),
    "s4": ("nmos", 2, 0.13, 1, "SUM", "G4", "D4", "VSSA"),
}

# loop_core_inv instances: name: (input, output, sizes other than wn=0.3 wp=0.6 l=lp=0.13)
INVERTERS = {
    "s1b": ("S1ON", "S1OFF", {}),
    "s2b": ("S2ON", "S2OFF", {}),
    "en1": ("AMP_EN", "ENB", {"wn": 1, "wp": 0.3, "lp": 2}),
    "en2": ("ENB", "TAILON", {"wn": 0.3, "wp": 1.2}),
    "en5": ("TAILON", "TAILOFF", {}),
}

# loop_core_buf instances: name: (input, output)
BUFFERS = {"t0": ("T0", "G0"), "t1": ("T1", "G1"), "t2": ("T2", "G2"), "t3": ("T3", "G3"), "t4": ("T4", "G4")}

# Loads: name: (top, bottom, w, l, bends)
LOADS = {
    "rp": ("OUTP", "LOADP", 0.5, 21.55, 3),
    "rn": ("OUTN", "LOADN", 0.5, 21.55, 3),
}

# cap_cmim values in fF, and each pair as (value, P top, P bottom, N top, N bottom)
CAP_FF = {"cs1": 400, "ci1": 377, "cs2a": 153, "cs2b": 242, "ci2": 540, "chold": 250, "cload": 500, "ctgt": 26.0,
          "ccal": 2000}
CAPS = {
    "cs1": ("cs1", "CS1P", "VCM", "CS1N", "VCM"),
    "ci1": ("ci1", "X1P", "O1P", "X1N", "O1N"),
    "cc": ("ccal", "CCP", "VCM", "CCN", "VCM"),
    "cs2a": ("cs2a", "CS2AP", "VCM", "CS2AN", "VCM"),
    "cs2d": ("cs2a", "CS2DP", "CS2TP", "CS2DN", "CS2TN"),
    "cs2b": ("cs2b", "CS2BP", "VCM", "CS2BN", "VCM"),
    "ci2": ("ci2", "X2P", "O2P", "X2N", "O2N"),
    "ch": ("chold", "FP", "HP", "FN", "HN"),
    "cq": ("chold", "HQP", "VCM", "HQN", "VCM"),
    "ct": ("ctgt", "FP", "TP", "FN", "TN"),
    "cl": ("cload", "HP", "VSSA", "HN", "VSSA"),
}

PORTS = ("VDDA VSSA IBIAS AMP_EN T4 T3 T2 T1 T0 VCM S1ON S2ON OUTP OUTN X1P X1N O1P O1N X2P X2N O2P O2N CS1P CS1N "
         "CS2AP CS2AN CS2TP CS2TN CS2DP CS2DN CS2BP CS2BN HP HN HQP HQN TP TN FP FN CCP CCN").split()


def cap_side(femto):
    """Square cap_cmim side in um, as side() in the schematic."""
    return (math.sqrt(0.0256 + 6 * femto) - 0.16) / 3


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


# RPPD SEGMENTS
# Each load is drawn as straight segments, one for each leg of the bent resistor, so that the two loads can be
# interleaved. The segment length keeps the resistance of the bent device: the kit's model adds 2*w/kappa + ps
# of length for each bend and rz at each end of every device.
RPPD = {"rsh": 260, "kappa": 1.85, "ps": 0.18, "rz": 35e-6, "dw": 0.006}


def segment_length(w, l, bends):
    weff = w + RPPD["dw"]
    length = (bends + 1) * l + (2 / RPPD["kappa"] * weff + RPPD["ps"]) * bends
    ends = RPPD["rz"] / (w * 1e-6)
    count = bends + 1
    return snap(length / count - 2 * (count - 1) * ends * weff / (count * RPPD["rsh"]), 0.01)


def flat_devices():
    """Every transistor of the schematic, buffers and inverters expanded: name: (model, w, l, ng, d, g, s, b)."""
    devices = dict(MOS)

    def inverter(name, a, y, sizes):
        size = {"wn": 0.3, "wp": 0.6, "l": 0.13, "lp": 0.13} | sizes
        devices[name + "_n"] = ("nmos", size["wn"], size["l"], 1, y, a, "VSSA", "VSSA")
        devices[name + "_p"] = ("pmos", size["wp"], size["lp"], 1, y, a, "VDDA", "VDDA")

    for name, (a, y, sizes) in INVERTERS.items():
        inverter(name, a, y, sizes)
    for name, (a, y) in BUFFERS.items():
        inverter(name + "a", a, name.upper() + "B", {})
        inverter(name + "b", name.upper() + "B", y, {})
    return devices


# FLOORPLAN
# A slot is one PCell instance: (device, fingers), or ("dummy", model, finger width, l, fingers, net).
# A group shares a well and a tie strip: (well net or None, tie net, slots). Rows are listed from the bottom.
# A row reaches the track channel above it, or with flip = True the one below it, and is placed so that the
# middle between the first slot of axis[0] and the last of axis[1] lies on the block's centre line.
def _mirror_row(centre, flip):
    sides = [("nfix", 6), ("n4", 4), ("n3", 2), ("n2", 1), ("nref", 2)]
    left = [("bn" if flip else "bp", 8)] + sides
    right = [slot for slot in reversed(sides)] + [("bp" if flip else "bn", 8)]
    dummy = ("dummy", "nmos", 1, 2, 1, "VSSA")
    return [(None, "VSSA", [dummy] + left + centre + right + [dummy])]


def _half_pair(first, second, source, mirrored):
    dummy = ("dummy", "pmos", 9, 0.5, 1, source)
    slots = [dummy, (first, 2), (second, 2), dummy]
    return (source, source, slots[::-1] if mirrored else slots)


def _inverters(kind):
    names = [name for name in flat_devices() if name.endswith("_" + kind)]
    return [(name, 1) for name in names]


LOAD_ORDER = ["rp", "rn", "rn", "rp", "rp", "rn", "rn", "rp"]  # legs, left to right

ROWS = [
    {"axis": ("bp", "bn"), "groups": _mirror_row([("n0", 1)], False)},
    {"axis": ("bn", "bp"), "groups": _mirror_row([("n1", 2)], True), "flip": True},
    {"axis": ("lp", "ln"),
     "groups": [(None, "VSSA", _inverters("n") + [("lp", 1), ("cp", 1), ("cn", 1), ("ln", 1), ("sw", 1), ("dump", 1)]
                 + [("s%d" % bit, 1) for bit in range(5)] + [("cref", 2), ("cas", 9)])]},
    {"axis": ("s1b_p", "rep"), "flip": True,
     "groups": [("VDDA", "VDDA", _inverters("p") + [("off", 1), ("rsw", 1), ("st1", 1), ("st2", 1), ("diode", 2),
                                                     ("tail", 8)]),
                ("REPS", "REPS", [("rep", 2)])]},
    {"axis": ("loads", "loads"),
     "groups": [_half_pair("m2p", "m2n", "SRC2", False), _half_pair("m1p", "m1n", "SRC1", False),
                (None, "VSSA", [("loads", 8)]),
                _half_pair("m1p", "m1n", "SRC1", True), _half_pair("m2p", "m2n", "SRC2", True)]},
]

# Nets kept off their neighbours by an empty track: the first integrator's virtual grounds, the outputs and
# the hold network at the bottom of each channel, the second integrator's at the top, away from the first
QUIET_TRACKS = ["X1P", "X1N", "OUTP", "OUTN", "FP", "FN", "HP", "HN"]
TOP_TRACKS = ["X2N", "X2P"]

# Caps of the P side by shelf, from the centre line outwards; the N side is its mirror image. The caps of
# BESIDE stand at either side of the top row of devices, below the shelves.
SHELVES = [
    ["ci1", "ci2", "ct", "ch", "cq"],
    ["cs2d", "cs2a", "cs2b", "cs1", "cl"],
]
BESIDE = ["cc"]


def mos_cells():
    """{(model, finger width, l, fingers)} of every MOS slot in the floorplan."""
    devices, found = flat_devices(), set()
    for row in ROWS:
        for _, _, slots in row["groups"]:
            for slot in slots:
                if slot[0] == "dummy":
                    found.add(slot[1:5])
                elif slot[0] != "loads":
                    model, w, l, ng = devices[slot[0]][:4]
                    found.add((model, snap(w / ng), l, slot[1]))
    return sorted(found)


def cell_name(model, width, length, fingers):
    return "%s_w%g_l%g_ng%d" % (model, width, length, fingers)


def rppd_cells():
    return sorted({(w, segment_length(w, l, bends)) for _, _, w, l, bends in LOADS.values()})


def cap_cells():
    return sorted({snap(cap_side(CAP_FF[value])) for value, *_ in CAPS.values()})
