"""Joins the parallel fingers of an extracted netlist into one device each, for faster simulation."""

import argparse
import pathlib
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
JUNCTIONS = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


class Device:
    def __init__(self, line):
        words = line.split()
        pins = [word for word in words[1:] if "=" not in word]
        if len(pins) != 5:
            raise NetlistError(f"{words[0]}: a transistor needs four nets and a model: {line!r}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = pins
        self.params = {}
        for word in words[1 + len(pins):]:
            key, separator, text = word.partition("=")
            if not separator or not key or not text:
                raise NetlistError(f"{self.name}: cannot read {word!r}")
            self.params[key.lower()] = text
        for key in ("w", "l", *JUNCTIONS):
            if key not in self.params:
                raise NetlistError(f"{self.name}: no {key}")
        try:
            self.size = number(self.params["w"]), number(self.params["l"])
            self.count = number(self.params.pop("m", "1"))
            self.junctions = {key: number(self.params.pop(key)) for key in JUNCTIONS}
        except NetlistError as error:
            raise NetlistError(f"{self.name}: {error}") from None
        if self.count <= 0 or self.count != int(self.count):
            raise NetlistError(f"{self.name}: m must be a whole number above 0")

    def shorted(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self):
        others = tuple(sorted((key, text) for key, text in self.params.items() if key not in ("w", "l")))
        return self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), self.size, others


class Group:
    def __init__(self, device):
        self.first = device
        self.count = 0
        self.junctions = dict.fromkeys(JUNCTIONS, 0.0)

    def add(self, device):
        # A finger turned round carries its drain area on the first finger's source
        flipped = device.drain != self.first.drain
        for key, total in device.junctions.items():
            if flipped:
                key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
            self.junctions[key] += total * device.count
        self.count += int(device.count)

    def line(self):
        first = self.first
        words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
        words += [f"{key}={text}" for key, text in first.params.items()]
        words += [f"{key}={self.junctions[key] / self.count:.9g}" for key in JUNCTIONS]
        words.append(f"m={self.count}")
        return " ".join(words)


def merge(text):
    """Return the merged netlist, the transistors read, the devices dropped as shorted and the transistors written.

    A transistor or resistor whose pins are all on one net does nothing, so it is dropped, as LVS drops it.
    """
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    # GROUP THE FINGERS
    out, groups, read, dropped = [], {}, 0, 0
    for line in lines:
        words = line.split()
        models = [word for word in words[1:] if "=" not in word]
        if not words or words[0][0] not in "Xx" or not models:
            out.append(line)
            continue
        if models[-1] in RESISTOR_MODELS and len(set(models[:-1])) == 1:
            dropped += 1
            continue
        if models[-1] not in MOS_MODELS:
            out.append(line)
            continue
        device = Device(line)
        read += 1
        if device.shorted():
            dropped += 1
            continue
        key = device.key()
        if key not in groups:
            groups[key] = Group(device)
            out.append(groups[key])
        groups[key].add(device)

    out.insert(1, "* parallel fingers joined by layout/merge_fingers.py")
    text = "\n".join(item if isinstance(item, str) else item.line() for item in out) + "\n"
    return text, read, dropped, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text, read, dropped, written = merge(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    args.merged.write_text(text)
    print(f"{args.merged}: {read} transistors, {dropped} shorted devices dropped, {written} transistors written")


if __name__ == "__main__":
    main()
