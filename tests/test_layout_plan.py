import collections
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import plan  # noqa: E402

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text, scope):
    text = text.strip()
    if text.startswith("{"):
        expression = re.sub(r"(\d)([fpnum])\b", lambda m: m[1] + "*%g" % SCALE[m[2]], text[1:-1])
        return eval(expression, {"sqrt": math.sqrt}, dict(scope))
    match = re.fullmatch(r"([-\d.eE+]+)([fpnum]?)", text)
    if not match:
        raise ValueError("cannot read " + text)
    return float(match[1]) * SCALE.get(match[2], 1)


def read_subckts(path):
    lines, subckts, current = [], {}, None
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = subckts[words[1]] = {"ports": ports, "defaults": defaults, "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return subckts


def flatten(subckts, name, nets, given, prefix, found):
    part = subckts[name]
    scope = {key: value(text, {}) for key, text in part["defaults"].items()}
    scope.update(given)
    for words in part["body"]:
        if words[0].lower() == ".param":
            for assignment in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", " ".join(words[1:])):
                scope[assignment[0]] = value(assignment[1], scope)
            continue
        params = {key: value(text, scope) for key, text in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", " ".join(words))}
        pins = [w for w in words[1:] if "=" not in w]
        model, pins = pins[-1], [nets.get(pin, prefix + pin) for pin in pins[:-1]]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], pins))
            flatten(subckts, model, inner, params, words[0][1:].upper(), found)
        elif model.endswith("mos"):
            found["mos"].append((model[-4:], round(params["w"] * 1e6, 3), round(params["l"] * 1e6, 3),
                                 int(params.get("ng", 1)), *pins))
        elif model == "cap_cmim":
            found["cap"].append((pins[0], pins[1], round(params["w"] * 1e6, 3)))
        elif model == "rppd":
            found["rppd"].append((pins[0], pins[1], params["w"] * 1e6, params["l"] * 1e6, int(params["b"])))
        else:
            found["other"].append(words[0])


@pytest.fixture(scope="module")
def schematic():
    subckts = read_subckts(ROOT / "cells" / "loop_core.sp")
    ports = subckts["loop_core"]["ports"]
    found = collections.defaultdict(list)
    flatten(subckts, "loop_core", {port: port for port in ports}, {}, "", found)
    return ports, found


def test_ports(schematic):
    assert schematic[0] == plan.PORTS


def test_no_ideal_elements(schematic):
    assert schematic[1]["other"] == []


def test_transistors(schematic):
    # Buffer midpoints are named after the buffer in the table (the AB of xt0 is T0B)
    drawn = collections.Counter((model, round(w, 3), l, ng, *nets) for model, w, l, ng, *nets
                                in plan.flat_devices().values())
    wanted = collections.Counter(tuple(re.sub(r"^T(\d)AB$", r"T\1B", n) if isinstance(n, str) else n
                                       for n in device) for device in schematic[1]["mos"])
    assert drawn == wanted


def test_caps(schematic):
    drawn = collections.Counter()
    for value_name, top_p, bottom_p, top_n, bottom_n in plan.CAPS.values():
        side = round(plan.cap_side(plan.CAP_FF[value_name]), 3)
        drawn[(top_p, bottom_p, side)] += 1
        drawn[(top_n, bottom_n, side)] += 1
    assert drawn == collections.Counter(schematic[1]["cap"])


def test_loads(schematic):
    drawn = sorted((top, bottom, w, l, b) for top, bottom, w, l, b in plan.LOADS.values())
    assert drawn == sorted((a, b, pytest.approx(w), pytest.approx(l), bends)
                           for a, b, w, l, bends in schematic[1]["rppd"])


def test_floorplan_holds_every_finger():
    fingers = collections.Counter()
    for row in plan.ROWS:
        for _, _, slots in row["groups"]:
            for slot in slots:
                if slot[0] not in ("dummy", "loads"):
                    fingers[slot[0]] += slot[1]
    assert fingers == {name: device[3] for name, device in plan.flat_devices().items()}


def test_segment_length():
    # Four straight 21.89 um segments hold the 45.0 kOhm of one 21.55 um resistor with three bends (ngspice, tt)
    assert plan.segment_length(0.5, 21.55, 3) == pytest.approx(21.89, abs=0.005)
    assert plan.segment_length(0.5, 43.1, 3) == pytest.approx(43.44, abs=0.01)
    assert plan.segment_length(0.5, 21.55, 0) == pytest.approx(21.55)


def test_cap_side():
    assert plan.cap_side(400) == pytest.approx(16.2767, abs=1e-4)
    assert plan.cap_side(27) == pytest.approx(4.1897, abs=1e-4)
