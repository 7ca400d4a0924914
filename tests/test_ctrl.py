import math
import re
import resource
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bowsar_ctrl.sv"
WRAPPER = ROOT / "rtl" / "bowsar_ctrl_cosim.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_tb.sv"
SMOKE = ROOT / "tests" / "cases" / "cosim_smoke.sp"

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
CODE = re.compile(r"^convert input=([0-9.]+) code=(-?\d+)$", re.M)


def figures(text):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if "errors" not in found and "done_cycles" not in found:
        raise ValueError("no figures in the output:\n" + text[-2000:])
    return found


def compile_bench(folder, rtl=RTL):
    image = folder / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)], check=True)
    return image


def simulate(image, **plusargs):
    command = ["vvp", "-n", str(image), *(f"+{name}={value}" for name, value in plusargs.items())]
    text = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    found = figures(text)
    assert found["errors"] == 0, text
    return found, [(float(x), int(code)) for x, code in CODE.findall(text)]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("ctrl"))


# RTL
def test_lint_clean():
    subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "bowsar_ctrl_cosim", str(WRAPPER), str(RTL)],
                   check=True, capture_output=True)


def test_conversion_codes(bench):
    found, codes = simulate(bench, ideal=12.0)
    assert len(codes) == 8
    for x, code in codes:
        assert code == math.floor(x) - 256, (x, code)


# the true gain sits below or above the midpoint between two codes, with offsets of both signs
@pytest.mark.parametrize("ideal, offset, expected", [
    (12.3, 7.3, 12), (12.7, 7.3, 13), (12.3, -6.1, 12), (12.7, -6.1, 13),
    (3.6, 0.0, 4), (27.4, 0.0, 27), (-3.0, 0.0, 0), (40.0, 0.0, 31),
])
def test_search_lands_on_nearest_code(bench, ideal, offset, expected):
    found, codes = simulate(bench, ideal=ideal, offset=offset)
    assert found["trim"] == expected
    assert found["done_cycles"] <= 120
    assert found["done_cycles"] == 96
    assert codes and all(code == math.floor(x) - 256 for x, code in codes)


@pytest.mark.parametrize("word", [22, 9])
def test_bypass_loads_trim_in(bench, word):
    found, codes = simulate(bench, bypass=1, trim_in=word, ideal=30.0)
    assert found["trim"] == word
    assert found["done_cycles"] == 6
    assert codes and all(code == math.floor(x) - 256 for x, code in codes)


def test_reversed_decision_is_caught(tmp_path):
    text = RTL.read_text()
    flipped = text.replace("(decision ? trim & ~", "(!decision ? trim & ~")
    assert flipped != text
    (tmp_path / "flipped.sv").write_text(flipped)
    found, _ = simulate(compile_bench(tmp_path, tmp_path / "flipped.sv"), ideal=12.3)
    assert found["trim"] != 12


def test_figures_missing_fail():
    with pytest.raises(ValueError):
        figures("ngspice-45 done\n")


# CO-SIMULATION
def test_cosim_smoke():
    subprocess.run(["make", "--no-print-directory", "-f", "mk/cosim.mk", "cosim"], cwd=ROOT, check=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", str(SMOKE.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run.stdout + run.stderr
    assert run.returncode == 0, text
    assert "failed to load" not in text and "Cannot open" not in text, text
    found = figures(text)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cosim smoke: {cpu:.2f} CPU seconds for 100 us")
    assert found["done_cycles"] == 6
    assert found["valid_width"] == pytest.approx(1.0, abs=0.01)
    assert found["valid_spacing"] == pytest.approx(13.0, abs=0.01)
    assert found["dout_code"] == 192
    assert found["trim_code"] == 22
    assert found["high_level"] == pytest.approx(1.2, abs=1e-3)
