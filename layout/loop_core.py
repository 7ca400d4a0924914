"""Draws loop_core from the kit's device cells: rows of devices, a track channel above each row, and the caps on top."""

import argparse
import collections
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plan  # noqa: E402

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
MIM = (36, 0)

STUB = 0.26  # metal2 and metal4 stubs, metal3 tracks
PITCH = 0.6  # track pitch
SLOT_GAP = 1.0  # between slots that each carry a gate pad
RUN_GAP = 0.5  # between slots on one gate bar
GROUP_GAP = 3.0
CAP_GAP = 2.0
SHELF_GAP = 3.5


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Drawing:
    def __init__(self, library):
        self.top = gdstk.Cell("loop_core")
        self.library = library
        self.pcells = {cell.name: cell for cell in library.cells}
        self.stubs = []  # (channel, net, x, y, layer): a pin that reaches down or up to its channel
        self.trunks = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y):
        """A via from metal level to level + 1, with landings of stub width and 0.05 end caps."""
        self.square(VIA[level], x, y, 0.19)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)

    def place(self, name, x, y, rotation=0):
        self.top.add(gdstk.Reference(self.pcells[name], (snap(x), snap(y)), rotation=rotation))
        return self.pcells[name]

    def contacts(self, x0, y0, x1, y1):
        """A row of contacts along a strip of active, centred in y."""
        count = max(1, int((x1 - x0 - 0.14 + 0.18) / 0.36))
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            self.square(CONT, start + k * 0.36, (y0 + y1) / 2, 0.16)


def layer_boxes(cell, layer):
    boxes = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


# DEVICE ROWS
def draw_row(drawing, index, row, y0):
    """Places one row with its bottom active edge on y0. Returns the top of the row."""
    devices = plan.flat_devices()
    x, top = 0.0, y0
    for well, tie, slots in row:
        x_group = x
        drawing.stubs.append((index, tie, x + 0.4, y0 - 1.7))
        x += 1.6
        previous = None  # gate net, finger width and length of the open gate bar
        bar_start = None
        for slot in slots:
            if slot[0] == "loads":
                if bar_start is not None:
                    drawing.box(POLY, bar_start, *bar)
                    bar_start, previous = None, None
                x, row_top = draw_loads(drawing, index, x, y0)
                top = max(top, row_top)
                x += SLOT_GAP
                continue
            if slot[0] == "dummy":
                model, width, length, fingers, net = slot[1:]
                d = g = s = net
            else:
                model, w, length, ng, d, g, s, _ = devices[slot[0]]
                fingers, width = slot[1], plan.snap(w / ng)
            cell = drawing.pcells[plan.cell_name(model, width, length, fingers)]
            gate = (g, width, length)
            if gate != previous:
                if bar_start is not None:
                    drawing.box(POLY, bar_start, *bar)
                    x += SLOT_GAP - RUN_GAP
                bar_start = None
                run_start = x
            activ = max(layer_boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            height = activ[3] - activ[1]
            strips = sorted({(b[0], b[2]) for b in layer_boxes(cell, METAL[1]) if b[3] - b[1] >= height - 1e-6})
            fingers_x = [(b[0], b[2]) for b in layer_boxes(cell, POLY) if b[3] - b[1] > height]
            drawing.place(cell.name, x, y0)
            bar_y = (y0 + height + 0.12, y0 + height + 0.42)
            if bar_start is None:
                # Gate pad left of the first finger, on its own contact
                centre = (bar_y[0] + bar_y[1]) / 2
                drawing.box(POLY, x - 0.57, bar_y[0], x + min(f[0] for f in fingers_x), bar_y[1])
                drawing.square(CONT, x - 0.42, centre, 0.16)
                drawing.box(METAL[1], x - 0.55, centre - 0.2, x - 0.29, centre + 0.2)
                drawing.via(1, x - 0.42, centre)
                drawing.stubs.append((index, g, x - 0.42, centre))
                bar_start = x - 0.57
            bar = (bar_y[0], x + max(f[1] for f in fingers_x), bar_y[1])
            previous = gate

            sources = [(x + a, x + b) for a, b in strips[0::2]]
            drains = [(x + a, x + b) for a, b in strips[1::2]]
            drain_y = y0 + height + 0.77
            for a, b in drains:
                drawing.box(METAL[1], a, y0 + height - 0.1, b, drain_y + 0.15)
            centre = (drains[0][0] + drains[0][1]) / 2
            drawing.box(METAL[1], min(drains[0][0], centre - 0.145), drain_y - 0.15,
                        max(drains[-1][1], centre + 0.145), drain_y + 0.15)
            drawing.via(1, centre, drain_y)
            drawing.stubs.append((index, d, centre, drain_y))
            if s == tie:
                for a, b in sources:
                    drawing.box(METAL[1], a, y0 - 1.5, b, y0 + 0.1)
            else:
                source_y = y0 - 0.47
                for a, b in sources:
                    drawing.box(METAL[1], a, source_y, b, y0 + 0.1)
                centre = (sources[0][0] + sources[0][1]) / 2
                drawing.box(METAL[1], min(sources[0][0], centre - 0.145), source_y - 0.15,
                            max(sources[-1][1], centre + 0.145), source_y + 0.15)
                drawing.via(1, centre, source_y)
                drawing.stubs.append((index, s, centre, source_y))
            top = max(top, drain_y + 0.15)
            if model == "pmos":
                # One implant over the run, since the gaps between its cells are narrower than pSD.b
                drawing.box(PSD, run_start - 0.18, y0 - 0.3, x + activ[2] + 0.18, y0 + height + 0.3)
            x += activ[2] + RUN_GAP
        if bar_start is not None:
            drawing.box(POLY, bar_start, *bar)
        x_end = x

        # Tie strip under the group
        drawing.box(ACTIV, x_group, y0 - 2.0, x_end, y0 - 1.4)
        drawing.box(METAL[1], x_group, y0 - 1.95, x_end, y0 - 1.45)
        drawing.contacts(x_group, y0 - 2.0, x_end, y0 - 1.4)
        drawing.via(1, x_group + 0.4, y0 - 1.7)
        if well:
            drawing.box(NWELL, x_group - 0.5, y0 - 2.5, x_end + 0.5, top + 0.3)
        else:
            drawing.box(PSD, x_group - 0.03, y0 - 2.03, x_end + 0.03, y0 - 1.37)
        x = x_end + GROUP_GAP
    return top, x - GROUP_GAP


def draw_loads(drawing, index, x, y0):
    """Both loads as straight segments in the order of plan.LOAD_ORDER, between two shorted dummies."""
    length = {plan.segment_length(w, l, b) for _, _, w, l, b in plan.LOADS.values()}
    if len(length) != 1:
        raise SystemExit("the two loads differ")
    length = length.pop()
    name = "rppd_w%g_l%g" % (plan.LOADS["rp"][2], length)
    cell = drawing.pcells[name]
    pads = layer_boxes(cell, METAL[1])
    bottom_pad, top_pad = pads[0], pads[-1]
    legs = ["dummy"] + plan.LOAD_ORDER + ["dummy"]
    pitch = 0.8
    places = [x + k * pitch for k in range(len(legs))]
    for place in places:
        drawing.place(name, place, y0)
    for place, leg in zip(places, legs):
        if leg == "dummy":
            drawing.box(METAL[1], place + bottom_pad[0], y0 - 1.5, place + bottom_pad[2], y0 + top_pad[3])

    def pad(k, which):
        b = top_pad if which == "top" else bottom_pad
        return places[k] + (b[0] + b[2]) / 2, y0 + (b[1] + b[3]) / 2

    for name, (first, last, *_) in plan.LOADS.items():
        positions = [k + 1 for k, leg in enumerate(plan.LOAD_ORDER) if leg == name]
        for end, net in ((positions[0], first), (positions[-1], last)):
            px, py = pad(end, "top")
            drawing.via(1, px, py)
            drawing.stubs.append((index, net, px, py))
        for k, (a, b) in enumerate(zip(positions, positions[1:])):
            which = "bottom" if k % 2 == 0 else "top"
            (ax, ay), (bx, by) = pad(a, which), pad(b, which)
            if b - a == 1:
                drawing.box(METAL[1], ax, ay - 0.15, bx, ay + 0.15)
            else:
                drawing.via(1, ax, ay)
                drawing.via(1, bx, by)
                drawing.box(METAL[2], ax - STUB / 2, ay - 0.145, bx + STUB / 2, ay + 0.145)
    return places[-1] + pitch, y0 + top_pad[3]


# CAPS
def cap_layout(centre):
    """[(key, side, net top, net bottom, x0 of the MIM, shelf)] for both halves, mirrored about centre."""
    caps = []
    for shelf, names in enumerate(plan.SHELVES):
        edge = centre - CAP_GAP / 2
        for name in names:
            value, top_p, bottom_p, top_n, bottom_n = plan.CAPS[name]
            side = plan.snap(plan.cap_side(plan.CAP_FF[value]))
            x0 = snap(edge - side)
            caps.append((name, side, top_p, bottom_p, x0, shelf, False))
            caps.append((name, side, top_n, bottom_n, snap(2 * centre - x0 - side), shelf, True))
            edge = x0 - CAP_GAP
    return caps


def cap_stubs(caps, taken, insets):
    """x of the top plate's and bottom plate's stubs of each cap, clear of every stub already taken."""
    places = []

    def free(x):
        return all(abs(x - other) >= 0.7 for other in taken)

    for name, side, top, bottom, x0, shelf, flipped in caps:
        def at(offset):
            return snap(x0 + side - offset) if flipped else snap(x0 + offset)

        offset = insets[side] + 0.82
        while not free(at(offset)):
            offset += 0.1
        top_x = at(offset)
        taken.append(top_x)
        offset = max(offset + 1.0, 0.3)
        while not free(at(offset)):
            offset += 0.1
        if offset > side + 0.4:
            raise SystemExit("no room for the bottom plate's stub of " + name)
        bottom_x = at(offset)
        taken.append(bottom_x)
        places.append((top_x, bottom_x))
    return places


def draw_caps(drawing, caps, places, y_base, channel):
    heights = [max(c[1] for c in caps if c[5] == shelf) for shelf in range(len(plan.SHELVES))]
    bottoms = [y_base + sum(heights[:k]) + k * SHELF_GAP for k in range(len(heights))]
    for (name, side, top, bottom, x0, shelf, flipped), (top_x, bottom_x) in zip(caps, places):
        y = bottoms[shelf]
        drawing.place("cmim_%g" % side, x0, y)
        land = y - 1.16
        drawing.box(METAL[6], top_x - 0.82, land - 0.63, top_x + 0.82, y + 0.5)
        drawing.square(VIA[5], top_x, land, 0.42)
        drawing.square(METAL[5], top_x, land, 0.62)
        drawing.via(4, top_x, land)
        drawing.stubs.append((channel, top, top_x, land))
        drawing.via(4, bottom_x, y - 0.3)
        drawing.stubs.append((channel, bottom, bottom_x, y - 0.3))
    return bottoms[-1] + heights[-1]


# CHANNELS
def assign_tracks(spans):
    """Left-edge packing: {net: track} for {net: (x0, x1)}."""
    ends, tracks = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        for k, end in enumerate(ends):
            if x0 > end + 0.4:
                ends[k], tracks[net] = x1, k
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("pcells")
    parser.add_argument("out")
    args = parser.parse_args()

    drawing = Drawing(gdstk.read_gds(args.pcells))

    # Rows first at a nominal height, to learn widths and which nets each channel carries
    dry = Drawing(gdstk.read_gds(args.pcells))
    widths = [draw_row(dry, k, row, 0.0)[1] for k, row in enumerate(plan.ROWS)]
    centre = snap(max(widths) / 2)
    caps = cap_layout(centre)

    nets = collections.defaultdict(set)
    for channel, net, *_ in dry.stubs:
        nets[net].add(channel)
    for _, _, top, bottom, *_ in caps:
        nets[top].add(len(plan.ROWS) - 1)
        nets[bottom].add(len(plan.ROWS) - 1)
    trunk_nets = sorted(net for net, channels in nets.items() if len(channels) > 1)
    left = min(0.0, min(c[4] for c in caps) - 0.6)
    right = max(max(widths), max(c[4] + c[1] for c in caps) + 0.6)
    trunks = {net: snap(left - 2.0 - 0.8 * k) for k, net in enumerate(trunk_nets)}
    insets = {c[1]: layer_boxes(drawing.pcells["cmim_%g" % c[1]], METAL[6])[0][0] for c in caps}
    places = cap_stubs(caps, list(trunks.values()), insets)

    # Track spans per channel
    spans = [collections.defaultdict(list) for _ in plan.ROWS]
    for channel, net, x, _ in dry.stubs:
        spans[channel][net].append(x)
    for (_, _, top, bottom, *_), (top_x, bottom_x) in zip(caps, places):
        spans[-1][top].append(top_x)
        spans[-1][bottom].append(bottom_x)
    for net, x in trunks.items():
        for channel in nets[net]:
            spans[channel][net].append(x)
    layout = []
    for channel in spans:
        ranges = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in channel.items()}
        layout.append((ranges,) + assign_tracks(ranges))

    # Rows and channels, bottom up
    y0, track_y = 3.5, {}
    for index, row in enumerate(plan.ROWS):
        top, _ = draw_row(drawing, index, row, y0)
        ranges, tracks, count = layout[index]
        base = top + 1.0
        for net, track in tracks.items():
            y = snap(base + track * PITCH)
            track_y[index, net] = y
            x0, x1 = ranges[net]
            drawing.box(METAL[3], x0, y - STUB / 2, x1, y + STUB / 2)
        y0 = base + count * PITCH + 3.0
    channel_top = y0 - 3.0
    top = draw_caps(drawing, caps, places, channel_top + 2.5, len(plan.ROWS) - 1)

    # Stubs: metal2 up from the rows, metal4 down from the caps
    for channel, net, x, y in drawing.stubs:
        y_track = track_y[channel, net]
        if y < y_track:
            drawing.box(METAL[2], x - STUB / 2, y, x + STUB / 2, y_track + 0.145)
            drawing.via(2, x, y_track)
        else:
            drawing.box(METAL[4], x - STUB / 2, y_track - 0.145, x + STUB / 2, y)
            drawing.via(3, x, y_track)
    for net, x in trunks.items():
        ys = [track_y[channel, net] for channel in nets[net]]
        drawing.box(METAL[4], x - STUB / 2, min(ys) - 0.145, x + STUB / 2, max(ys) + 0.145)
        for y in ys:
            drawing.via(3, x, y)

    # Guard ring, joined to VSSA through a stub into the first channel
    x0, x1 = min(trunks.values()) - 2.5, right + 2.5
    y_bottom, y_top = 0.0, top + 2.0
    for a, b, c, d in ((x0, y_bottom, x1, y_bottom + 0.8), (x0, y_top - 0.8, x1, y_top),
                       (x0, y_bottom, x0 + 0.8, y_top), (x1 - 0.8, y_bottom, x1, y_top)):
        drawing.box(ACTIV, a, b, c, d)
        drawing.box(PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        drawing.box(METAL[1], a + 0.05, b + 0.05, c - 0.05, d - 0.05)
        if d - b < c - a:
            drawing.contacts(a + 0.4, b, c - 0.4, d)
        else:
            for k in range(int((d - b - 2.0) / 0.36)):
                drawing.square(CONT, (a + c) / 2, b + 1.0 + 0.08 + k * 0.36, 0.16)
    ring_x = trunks["VSSA"]
    drawing.via(1, ring_x, y_bottom + 0.4)
    y_track = track_y[0, "VSSA"]
    drawing.box(METAL[2], ring_x - STUB / 2, y_bottom + 0.4, ring_x + STUB / 2, y_track + 0.145)
    drawing.via(2, ring_x, y_track)

    # Port labels on each port's track in the highest channel that carries it
    for port in plan.PORTS:
        channel = max(c for c in range(len(plan.ROWS)) if (c, port) in track_y)
        y = track_y[channel, port]
        x = layout[channel][0][port][0]
        drawing.box((30, 2), x, y - STUB / 2, min(x + 1.0, layout[channel][0][port][1]), y + STUB / 2)
        drawing.top.add(gdstk.Label(port, (snap(x + 0.5), y), layer=30, texttype=25))

    library = gdstk.Library("loop_core", unit=1e-6, precision=1e-9)
    used = {reference.cell.name for reference in drawing.top.references}
    for cell in drawing.library.cells:
        if cell.name in used:
            library.add(cell)
    library.add(drawing.top)
    library.write_gds(args.out)
    (bx0, by0), (bx1, by1) = drawing.top.bounding_box()
    print("loop_core: %.1f um x %.1f um, %.0f um2" % (bx1 - bx0, by1 - by0, (bx1 - bx0) * (by1 - by0)))


if __name__ == "__main__":
    main()
