"""Draws loop_core from the kit's device cells: rows of devices around track channels, and the caps on top."""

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

STUB = 0.26  # metal2 and metal4 stubs, metal3 tracks
PITCH = 0.6  # tracks and trunks
SLOT_GAP = 1.0  # between slots that each carry a gate pad
RUN_GAP = 0.5  # between slots on one gate bar
GROUP_GAP = 3.0
ROW_GAP = 3.0
CAP_GAP = 2.0
SHELF_GAP = 3.5


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def layer_boxes(cell, layer):
    boxes = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


class Drawing:
    """Shapes of the top cell. A row is drawn as if upright and shifted by dx, or mirrored about y = mirror."""

    def __init__(self, pcells):
        self.top = gdstk.Cell("loop_core")
        self.pcells = {cell.name: cell for cell in gdstk.read_gds(pcells).cells}
        self.stubs = []  # (channel, net, x, y, stacked)
        self.slots = {}  # device: (left, right) as drawn upright
        self.dx, self.mirror, self.channel = 0.0, None, 0

    def at(self, x, y):
        return snap(x + self.dx), snap(y if self.mirror is None else 2 * self.mirror - y)

    def box(self, layer, x0, y0, x1, y1):
        (x0, y0), (x1, y1) = self.at(x0, y0), self.at(x1, y1)
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y):
        """A via from metal level to level + 1, on landings of stub width with 0.05 end caps."""
        self.square(VIA[level], x, y, 0.19)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)

    def place(self, name, x, y):
        self.top.add(gdstk.Reference(self.pcells[name], self.at(x, y), x_reflection=self.mirror is not None))
        return self.pcells[name]

    def pin(self, net, x, y, metal4=False):
        """A pin that reaches its channel on metal2, or on metal4 from a flipped row or a cap."""
        self.stubs.append((self.channel, net, *self.at(x, y), self.mirror is not None, metal4))

    def contacts(self, x0, y0, x1, y1):
        """A row of contacts along a strip of active, centred in y."""
        count = max(1, int((x1 - x0 - 0.14 + 0.18) / 0.36))
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            self.square(CONT, start + k * 0.36, (y0 + y1) / 2, 0.16)


# DEVICE ROWS
def draw_row(drawing, groups, y0):
    """Draws one row upright with its active bottom on y0. Returns the top of its pins and its right end."""
    devices = plan.flat_devices()
    x, top = 0.0, y0
    for well, tie, slots in groups:
        x_group, group_top = x, y0
        drawing.pin(tie, x + 0.4, y0 - 1.7)
        x += 1.6
        previous, bar_start = None, None
        for slot in slots:
            if slot[0] == "loads":
                x, group_top = draw_loads(drawing, x, y0)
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
                bar_start, run_start = None, x
            activ = max(layer_boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            height = activ[3] - activ[1]
            strips = sorted({(b[0], b[2]) for b in layer_boxes(cell, METAL[1]) if b[3] - b[1] >= height - 1e-6})
            fingers_x = [(b[0], b[2]) for b in layer_boxes(cell, POLY) if b[3] - b[1] > height]
            drawing.place(cell.name, x, y0)
            if slot[0] != "dummy":
                left, right = drawing.slots.get(slot[0], (x, x))
                drawing.slots[slot[0]] = (min(left, x), x + activ[2])

            # Gate bar above the active, with a pad left of the first finger of each run
            bar_y = (y0 + height + 0.12, y0 + height + 0.42)
            if bar_start is None:
                centre = (bar_y[0] + bar_y[1]) / 2
                drawing.box(POLY, x - 0.57, bar_y[0], x + min(f[0] for f in fingers_x), bar_y[1])
                drawing.square(CONT, x - 0.42, centre, 0.16)
                drawing.box(METAL[1], x - 0.55, centre - 0.2, x - 0.29, centre + 0.2)
                drawing.via(1, x - 0.42, centre)
                drawing.pin(g, x - 0.42, centre)
                bar_start = x - 0.57
            bar = (bar_y[0], x + max(f[1] for f in fingers_x), bar_y[1])
            previous = gate

            # Drains to a bar above the gate bar, sources to a bar below or straight to the tie strip
            sources = [(x + a, x + b) for a, b in strips[0::2]]
            drains = [(x + a, x + b) for a, b in strips[1::2]]
            drain_y = y0 + height + 0.77
            for a, b in drains:
                drawing.box(METAL[1], a, y0 + height - 0.1, b, drain_y + 0.15)
            centre = (drains[0][0] + drains[0][1]) / 2
            drawing.box(METAL[1], min(drains[0][0], centre - 0.145), drain_y - 0.15,
                        max(drains[-1][1], centre + 0.145), drain_y + 0.15)
            drawing.via(1, centre, drain_y)
            drawing.pin(d, centre, drain_y)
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
                drawing.pin(s, centre, source_y)
            group_top = max(group_top, drain_y + 0.15)
            if model == "pmos":
                # One implant over the run, since the gaps between its cells are narrower than pSD.b
                drawing.box(PSD, run_start - 0.18, y0 - 0.3, x + activ[2] + 0.18, y0 + height + 0.3)
            x += activ[2] + RUN_GAP
        if bar_start is not None:
            drawing.box(POLY, bar_start, *bar)

        # Tie strip under the group
        drawing.box(ACTIV, x_group, y0 - 2.0, x, y0 - 1.4)
        drawing.box(METAL[1], x_group, y0 - 1.95, x, y0 - 1.45)
        drawing.contacts(x_group, y0 - 2.0, x, y0 - 1.4)
        drawing.via(1, x_group + 0.4, y0 - 1.7)
        top = max(top, group_top)
        if well:
            drawing.box(NWELL, x_group - 0.5, y0 - 2.5, x + 0.5, group_top + 0.3)
        else:
            drawing.box(PSD, x_group - 0.03, y0 - 2.03, x + 0.03, y0 - 1.37)
        x += GROUP_GAP
    return top, x - GROUP_GAP


def draw_loads(drawing, x, y0):
    """Both loads as straight segments in the order of plan.LOAD_ORDER, between two shorted dummies."""
    lengths = {plan.segment_length(w, l, b) for _, _, w, l, b in plan.LOADS.values()}
    if len(lengths) != 1:
        raise SystemExit("the two loads differ")
    name = "rppd_w%g_l%g" % (plan.LOADS["rp"][2], lengths.pop())
    cell = drawing.pcells[name]
    pads = layer_boxes(cell, METAL[1])
    bottom_pad, top_pad = pads[0], pads[-1]
    legs = ["dummy"] + plan.LOAD_ORDER + ["dummy"]
    pitch = 0.8  # salicide and extension blocks of neighbours merge
    places = [x + k * pitch for k in range(len(legs))]
    for place, leg in zip(places, legs):
        drawing.place(name, place, y0)
        if leg == "dummy":
            drawing.box(METAL[1], place + bottom_pad[0], y0 - 1.5, place + bottom_pad[2], y0 + top_pad[3])
    drawing.slots["loads"] = (places[0], places[-1] + cell.bounding_box()[1][0])

    def pad(k, which):
        b = top_pad if which == "top" else bottom_pad
        return places[k] + (b[0] + b[2]) / 2, y0 + (b[1] + b[3]) / 2

    # Segments in series, bottom and top ends in turn; neighbours join on metal1, others on metal2
    for load, (first, last, *_) in plan.LOADS.items():
        positions = [k + 1 for k, leg in enumerate(plan.LOAD_ORDER) if leg == load]
        for end, net in ((positions[0], first), (positions[-1], last)):
            px, py = pad(end, "top")
            drawing.via(1, px, py)
            drawing.pin(net, px, py)
        for k, (a, b) in enumerate(zip(positions, positions[1:])):
            which = "bottom" if k % 2 == 0 else "top"
            (ax, ay), (bx, by) = pad(a, which), pad(b, which)
            if b - a == 1:
                drawing.box(METAL[1], ax, ay - 0.15, bx, ay + 0.15)
            else:
                drawing.via(1, ax, ay)
                drawing.via(1, bx, by)
                drawing.box(METAL[2], ax - STUB / 2, ay - 0.145, bx + STUB / 2, ay + 0.145)
    return places[-1] + pitch + SLOT_GAP, y0 + top_pad[3]


# CAPS
def cap_layout(centre, inner):
    """[(key, side, top net, bottom net, MIM left edge, shelf, mirrored)] for both halves. The caps of
    plan.BESIDE stand in shelf -1, beside the top row, whose half width is inner."""
    caps = []
    for shelf, names in [(-1, plan.BESIDE)] + list(enumerate(plan.SHELVES)):
        edge = centre - (inner + 3.0 if shelf < 0 else CAP_GAP / 2)
        for name in names:
            value, top_p, bottom_p, top_n, bottom_n = plan.CAPS[name]
            side = plan.snap(plan.cap_side(plan.CAP_FF[value]))
            x0 = snap(edge - side)
            caps.append((name, side, top_p, bottom_p, x0, shelf, False))
            caps.append((name, side, top_n, bottom_n, snap(2 * centre - x0 - side), shelf, True))
            edge = x0 - CAP_GAP
    return caps


def cap_stubs(caps, taken, insets):
    """x of the top plate's and the bottom plate's stub of each cap, clear of every stub already taken.
    The N half repeats the P half's offsets, so that the pair stays mirrored."""
    places, offsets = [], {}

    def free(x):
        return all(abs(x - other) >= 0.7 for other in taken)

    for name, side, top, bottom, x0, shelf, mirrored in caps:
        def at(offset):
            return snap(x0 + side - offset) if mirrored else snap(x0 + offset)

        if mirrored:
            first, second = offsets[name]
        else:
            first = insets[side] + 0.82
            while not free(at(first)):
                first += 0.1
            second = first + 1.0
            while not free(at(second)) or abs(at(second) - at(first)) < 0.95:
                second += 0.1
            if second > side + 0.4:
                raise SystemExit("no room for the bottom plate's stub of " + name)
            offsets[name] = first, second
        if not (free(at(first)) and free(at(second))):
            raise SystemExit("the stubs of %s are not mirrored" % name)
        taken += [at(first), at(second)]
        places.append((at(first), at(second)))
    return places


def draw_caps(drawing, caps, places, y_base, channel, beside_top):
    """Shelves from y_base up, reaching down to the channel; the caps beside the top row reach up to it."""
    heights = [max(c[1] for c in caps if c[5] == shelf) for shelf in range(len(plan.SHELVES))]
    bottoms = [y_base + sum(heights[:k]) + k * SHELF_GAP for k in range(len(heights))]
    drawing.channel = channel
    for (name, side, top, bottom, x0, shelf, _), (top_x, bottom_x) in zip(caps, places):
        y = bottoms[shelf] if shelf >= 0 else beside_top - side
        drawing.place("cmim_%g" % side, x0, y)
        # Top plate through a TopMetal1 tab and TopVia1 beside the bottom plate, on the channel's side
        edge, away = (y, -1) if shelf >= 0 else (y + side, 1)
        land = edge + away * 1.16
        drawing.box(METAL[6], top_x - 0.82, land + away * 0.63, top_x + 0.82, edge - away * 0.5)
        drawing.square(VIA[5], top_x, land, 0.42)
        drawing.square(METAL[5], top_x, land, 0.62)
        drawing.via(4, top_x, land)
        drawing.pin(top, top_x, land, metal4=True)
        drawing.via(4, bottom_x, edge + away * 0.3)
        drawing.pin(bottom, bottom_x, edge + away * 0.3, metal4=True)
    return bottoms[-1] + heights[-1]


# CHANNELS
def assign_tracks(spans):
    """{net: track} and the number of tracks, for {net: (x0, x1)}. The nets of plan.QUIET_TRACKS come first
    and plan.TOP_TRACKS last, each with an empty track beside it; the rest are packed from the left edge."""
    quiet = [net for net in plan.QUIET_TRACKS if net in spans]
    last = [net for net in plan.TOP_TRACKS if net in spans]
    tracks = {net: 2 * k for k, net in enumerate(quiet)}
    base = 2 * len(quiet)
    ends = []
    packed = {net: span for net, span in spans.items() if net not in quiet + last}
    for net, (x0, x1) in sorted(packed.items(), key=lambda item: item[1]):
        for k, end in enumerate(ends):
            if x0 > end + 0.4:
                ends[k], tracks[net] = x1, base + k
                break
        else:
            tracks[net] = base + len(ends)
            ends.append(x1)
    base += len(ends)
    for k, net in enumerate(last):
        tracks[net] = base + 1 + 2 * k
    return tracks, base + 2 * len(last)


def partner(net):
    """The other half of a differential net, or None."""
    if net[-1:] in "PN":
        other = net[:-1] + {"P": "N", "N": "P"}[net[-1]]
        if other in plan.PORTS or net in ("LOADP", "LOADN"):
            return other
    return None


def draw_ring(drawing, x0, y0, x1, y1):
    """Substrate tie ring of p+ active around the block."""
    for a, b, c, d in ((x0, y0, x1, y0 + 0.8), (x0, y1 - 0.8, x1, y1), (x0, y0, x0 + 0.8, y1), (x1 - 0.8, y0, x1, y1)):
        drawing.box(ACTIV, a, b, c, d)
        drawing.box(PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        drawing.box(METAL[1], a + 0.05, b + 0.05, c - 0.05, d - 0.05)
        if d - b < c - a:
            drawing.contacts(a + 0.4, b, c - 0.4, d)
        else:
            for k in range(int((d - b - 2.0) / 0.36)):
                drawing.square(CONT, (a + c) / 2, b + 1.0 + 0.08 + k * 0.36, 0.16)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("pcells")
    parser.add_argument("out")
    args = parser.parse_args()

    # Channels: an upright row opens the one above it, a flipped row shares the channel below it
    channels, count = [], 0
    for row in plan.ROWS:
        if not row.get("flip"):
            count += 1
        channels.append(count - 1)
    cap_channel = count - 1

    # Dry run of every row, for its axis, its height and the nets of each channel
    dry, axes, heights, widths, stub_rows = Drawing(args.pcells), [], [], [], []
    for index, (row, channel) in enumerate(zip(plan.ROWS, channels)):
        dry.channel, dry.slots = channel, {}
        height, width = draw_row(dry, row["groups"], 0.0)
        first, last = row["axis"]
        axes.append((dry.slots[first][0] + dry.slots[last][1]) / 2)
        heights.append(height)
        widths.append(width)
        stub_rows += [index] * (len(dry.stubs) - len(stub_rows))
    centre = snap(max(axes))
    shifts = [snap(centre - axis) for axis in axes]
    inner = max(centre - shifts[-1], shifts[-1] + widths[-1] - centre)
    caps = cap_layout(centre, inner)

    # Nets in more than one channel get a metal4 trunk beside the block. The halves of a differential net take
    # mirrored places on opposite sides, and the other trunks alternate between the sides.
    nets = collections.defaultdict(set)
    for channel, net, *_ in dry.stubs:
        nets[net].add(channel)
    for _, _, top, bottom, *_ in caps:
        nets[top].add(cap_channel)
        nets[bottom].add(cap_channel)
    dry_x = [stub[2] + shifts[row] for stub, row in zip(dry.stubs, stub_rows)]
    left = min(min(shifts) - 0.6, min(c[4] for c in caps) - 0.6)
    right = max(max(shift + width for shift, width in zip(shifts, widths)) + 0.6, max(c[4] + c[1] for c in caps) + 0.6)
    left = min(left, 2 * centre - right)
    right = 2 * centre - left
    trunks = {}
    shared = sorted(net for net, found in nets.items() if len(found) > 1)
    for net in shared:
        if net in trunks:
            continue
        other = partner(net)
        if other in shared:
            k = len(trunks) // 2
            trunks[net] = snap(left - 2.0 - PITCH * k)
            trunks[other] = snap(right + 2.0 + PITCH * k)
    k = len(trunks) // 2
    for net in shared:
        if net not in trunks:
            trunks[net] = snap(left - 2.0 - PITCH * k) if len(trunks) % 2 == 0 else snap(right + 2.0 + PITCH * k)
            k += len(trunks) % 2 == 0
    insets = {c[1]: layer_boxes(dry.pcells["cmim_%g" % c[1]], METAL[6])[0][0] for c in caps}
    places = cap_stubs(caps, list(trunks.values()), insets)

    # Track spans of each channel
    spans = [collections.defaultdict(list) for _ in range(count)]
    drawing = Drawing(args.pcells)
    for (channel, net, *_), x in zip(dry.stubs, dry_x):
        spans[channel][net].append(x)
    for (_, _, top, bottom, *_), (top_x, bottom_x) in zip(caps, places):
        spans[cap_channel][top].append(top_x)
        spans[cap_channel][bottom].append(bottom_x)
    for net, x in trunks.items():
        for channel in nets[net]:
            spans[channel][net].append(x)
    layout = []
    for channel in spans:
        ranges = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in channel.items()}
        layout.append((ranges,) + assign_tracks(ranges))

    # Rows and channels, bottom up
    cursor, track_y = 2.0, {}
    for index, (row, channel) in enumerate(zip(plan.ROWS, channels)):
        drawing.channel, drawing.dx = channel, shifts[index]
        if row.get("flip"):
            y0 = cursor + 1.0 + heights[index]
            drawing.mirror = y0
            draw_row(drawing, row["groups"], y0)
            drawing.mirror = None
            cursor = y0 + 2.5 + ROW_GAP
            continue
        y0 = cursor + 2.5
        top, _ = draw_row(drawing, row["groups"], y0)
        beside_top = top - 0.5
        drawing.dx = 0.0
        ranges, tracks, used = layout[channel]
        base = top + 1.0
        for net, track in tracks.items():
            y = snap(base + track * PITCH)
            track_y[channel, net] = y
            drawing.box(METAL[3], ranges[net][0], y - 0.145, ranges[net][1], y + 0.145)  # as tall as a via landing
        cursor = base + (used - 1) * PITCH
    drawing.dx = 0.0
    top = draw_caps(drawing, caps, places, cursor + 3.0, cap_channel, beside_top)

    # Stubs: metal2 up from upright rows, metal4 from flipped rows and caps
    for channel, net, x, y, stacked, metal4 in drawing.stubs:
        y_track = track_y[channel, net]
        if not (stacked or metal4):
            if y > y_track:
                raise SystemExit("a pin of %s lies above its track" % net)
            drawing.box(METAL[2], x - STUB / 2, y, x + STUB / 2, y_track + 0.145)
            drawing.via(2, x, y_track)
            continue
        if stacked:
            # Pads long enough for the metal2 and metal3 minimum areas
            drawing.box(METAL[2], x - STUB / 2, y - 0.3, x + STUB / 2, y + 0.3)
            drawing.via(2, x, y)
            drawing.box(METAL[3], x - STUB / 2, y - 0.3, x + STUB / 2, y + 0.3)
            drawing.via(3, x, y)
        drawing.box(METAL[4], x - STUB / 2, min(y, y_track - 0.145), x + STUB / 2, max(y, y_track + 0.145))
        drawing.via(3, x, y_track)
    for net, x in trunks.items():
        ys = [track_y[channel, net] for channel in nets[net]]
        drawing.box(METAL[4], x - STUB / 2, min(ys) - 0.145, x + STUB / 2, max(ys) + 0.145)
        for y in ys:
            drawing.via(3, x, y)

    # Guard ring, joined to VSSA by a stub into the first channel
    x0, x1 = min(trunks.values()) - 2.5, max(trunks.values()) + 2.5
    draw_ring(drawing, x0, 0.0, x1, top + 2.0)
    ring_x = trunks["VSSA"]
    y_track = track_y[0, "VSSA"]
    drawing.via(1, ring_x, 0.4)
    drawing.box(METAL[2], ring_x - STUB / 2, 0.4, ring_x + STUB / 2, y_track + 0.145)
    drawing.via(2, ring_x, y_track)

    # Port labels on each port's track in the highest channel that carries it
    for port in plan.PORTS:
        channel = max(c for c in range(count) if (c, port) in track_y)
        y = track_y[channel, port]
        x, end = layout[channel][0][port]
        drawing.box((30, 2), x, y - STUB / 2, min(x + 1.0, end), y + STUB / 2)
        drawing.top.add(gdstk.Label(port, (snap(x + 0.5), y), layer=30, texttype=25))

    library = gdstk.Library("loop_core", unit=1e-6, precision=1e-9)
    used = {reference.cell.name for reference in drawing.top.references}
    for name, cell in drawing.pcells.items():
        if name in used:
            library.add(cell)
    library.add(drawing.top)
    library.write_gds(args.out)
    (bx0, by0), (bx1, by1) = drawing.top.bounding_box()
    print("loop_core: %.1f um x %.1f um, %.0f um2" % (bx1 - bx0, by1 - by0, (bx1 - bx0) * (by1 - by0)))


if __name__ == "__main__":
    main()
