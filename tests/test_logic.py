import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/bowsar_ctrl.sv", "benches/logic_tb.cpp", "benches/reset_x.sv", "mk/logic.mk"]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)


def copy_sources(folder):
    for name in SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def run(folder, target):
    return subprocess.run(["make", "--no-print-directory", "-s", "-f", "mk/logic.mk", target], cwd=folder,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: int(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return copy_sources(tmp_path_factory.mktemp("logic"))


# SELF-CHECKING BENCH
def test_logic_bench_passes(clean):
    found = figures(run(clean, "logic-tb"))
    assert found["failures"] == 0
    assert found["checks"] >= 100


def test_planted_cal_sign_fault_fails_the_bench(tmp_path):
    copy_sources(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "cal_sign.patch")], cwd=tmp_path,
                   check=True, capture_output=True)
    result = run(tmp_path, "logic-tb")
    found = figures(result)
    assert found["failures"] > 0
    assert "trim 13 (expected 12)" in result.stdout


def test_logic_bench_build_failure_exits_nonzero(tmp_path):
    copy_sources(tmp_path)
    rtl = tmp_path / "rtl" / "bowsar_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run(tmp_path, "logic-tb")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# RESET TEST
def test_reset_test_passes(clean):
    assert figures(run(clean, "reset-x"))["unknown_outputs"] == 0


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    copy_sources(tmp_path)
    rtl = tmp_path / "rtl" / "bowsar_ctrl.sv"
    text = rtl.read_text()
    assert text.count("      dout       <= '0;\n") == 1
    rtl.write_text(text.replace("      dout       <= '0;\n", ""))
    assert figures(run(tmp_path, "reset-x"))["unknown_outputs"] == 9


def test_reset_test_build_failure_exits_nonzero(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "rtl" / "bowsar_ctrl.sv").write_text("module bowsar_ctrl (\n")
    result = run(tmp_path, "reset-x")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
