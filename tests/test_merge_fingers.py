import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

FINGERS = """\
* cell, extracted by Magic
.subckt cell D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X3 S G D VSS sg13_lv_nmos ad=0.19p pd=1.38u
+ as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.67n ps=2.5m w=1u l=2u pre_layout=0
X5 D G S VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=2u pre_layout=0
X6 VSS VSS VSS rppd l=21.89u w=0.5u b=0
X7 D S VSS rppd l=21.89u w=0.5u b=0
Cw0 D G 3.4e-17
Cw1 D VSS 8.1e-16
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:] if "=" in word))
    return found


def test_fingers_join_with_their_areas():
    text, read, dropped, written = merge_fingers.merge(FINGERS)
    assert (read, dropped, written) == (6, 2, 2)
    found = devices(text)
    assert set(found) == {"X0", "X5", "X7"}
    pins, params = found["X0"]
    assert pins == ["D", "G", "S", "VSS", "sg13_lv_nmos"]
    assert params["m"] == "4" and params["w"] == "1u" and params["l"] == "2u"
    # drain side: X0 ad, X1 as, X2 ad, X3 as
    assert float(params["ad"]) == pytest.approx(0.91e-12 / 4, rel=1e-6)
    assert float(params["as"]) == pytest.approx(0.91e-12 / 4, rel=1e-6)
    assert float(params["pd"]) == pytest.approx(6.82e-6 / 4, rel=1e-6)
    assert found["X5"][1]["m"] == "1"


def test_turned_finger_keeps_its_areas_apart():
    text, *_ = merge_fingers.merge(FINGERS.replace(
        "X1 S G D VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u",
        "X1 S G D VSS sg13_lv_nmos ad=1.19p pd=1.38u as=0.19p ps=1.38u"))
    params = devices(text)["X0"][1]
    assert float(params["as"]) == pytest.approx(1.91e-12 / 4, rel=1e-6)
    assert float(params["ad"]) == pytest.approx(0.91e-12 / 4, rel=1e-6)


def test_every_capacitor_and_line_stays():
    text, *_ = merge_fingers.merge(FINGERS)
    assert "Cw0 D G 3.4e-17" in text and "Cw1 D VSS 8.1e-16" in text
    assert text.splitlines()[2].startswith(".subckt cell")
    assert text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("broken", [
    FINGERS.replace(" w=1u l=2u pre_layout=0\nX1", " l=2u pre_layout=0\nX1"),
    FINGERS.replace("as=0.19p ps=1.38u w=1u", "as=abc ps=1.38u w=1u"),
    FINGERS.replace("X2 D G S VSS", "X2 D G S"),
    FINGERS.replace(".ends cell\n", ""),
    FINGERS.replace(".subckt cell D G S VSS\n", ""),
    FINGERS.replace("X5 D G S VSS sg13_lv_nmos ad=0.34p", "X5 D G S VSS sg13_lv_nmos m=0 ad=0.34p"),
    "+ w=1u\n" + FINGERS,
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and not (tmp_path / "out.spice").exists()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(FINGERS.replace("w=2u", "w=two"))
    result = subprocess.run([sys.executable, script, garbled, tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode != 0 and "X5" in result.stderr


def test_joined_device_draws_the_fingers_current(tmp_path):
    merged, *_ = merge_fingers.merge(FINGERS)
    bench = tmp_path / "bench.sp"
    bench.write_text("\n".join([
        "fingers against the joined device",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".lib {0}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ".format(os.environ["PDK_ROOT"]),
        FINGERS.replace(".subckt cell", ".subckt fingers").replace(".ends cell", ".ends fingers"),
        merged.replace(".subckt cell", ".subckt joined").replace(".ends cell", ".ends joined"),
        "vd1 d1 0 dc 0.8 ac 1", "vd2 d2 0 dc 0.8 ac 1", "vg g 0 0.7",
        "xf d1 g 0 0 fingers", "xj d2 g 0 0 joined",
        ".control", "set numdgt=10", "op", "print i(vd1) i(vd2)", "ac lin 1 1meg 1meg", "print imag(i(vd1)) imag(i(vd2))",
        ".endc", ".end", ""]))
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    log = subprocess.run(["ngspice", "-b", bench.name], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2")).stdout
    values = [float(v) for v in re.findall(r"^(?:imag\()?i\(vd\d\)\)? = *([-0-9.eE+]+)", log, re.M)]
    assert len(values) == 4, log
    assert values[0] < -1e-5
    assert values[1] == pytest.approx(values[0], rel=1e-6)
    assert values[3] == pytest.approx(values[2], rel=1e-6)
