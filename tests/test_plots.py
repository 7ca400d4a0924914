import sys
from pathlib import Path

import numpy as np
import pytest

from bowsar.waves import WaveError, Waves
from model import loop, spectrum
from model.quantizer import VREF

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402

HIGH = 1.2
PERIOD = 1e-6
NAMES = ["time", "clk", "rst_n", "cal_done", "cmp_en", "hold_trk", "tgt_neg", "trim4", "trim3", "trim2", "trim1", "trim0"]


# NTF
def test_ntf_of_the_designed_loop_at_dc_and_half_the_rate():
    designed = loop.designed(0.9, 2.57)
    dc, half = plots.ntf_db(designed, 2.57, [0.0, loop.RATE / 2])
    assert dc == pytest.approx(20 * np.log10(0.1**2), abs=1e-6)
    assert half == pytest.approx(20 * np.log10(1.9**2), abs=1e-6)


def test_inband_ntf_is_taken_at_the_band_edge():
    designed = loop.designed(0.9, 2.57)
    angle = 2 * np.pi * loop.BAND / loop.RATE
    expected = 10 * np.log10((1.81 - 1.8 * np.cos(angle)) ** 2)
    assert plots.inband_ntf_db(designed, 2.57) == pytest.approx(expected, abs=0.01)
    assert plots.inband_ntf_db(designed, 2.57) == pytest.approx(-32.3, abs=0.1)


# SPECTRUM
@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.02)])
def test_a_coherent_sine_reads_its_level_in_dbfs(amplitude, expected):
    count = 2**12
    frequency = spectrum.coherent(49, count)
    values = amplitude * VREF * np.sin(2 * np.pi * frequency * np.arange(count) / loop.RATE)
    frequencies, level = plots.spectrum_dbfs(values)
    assert frequencies[49] == pytest.approx(frequency)
    assert level[49] == pytest.approx(expected, abs=0.01)
    assert np.max(np.delete(level, 49)) < expected - 100


# CORNERS
@pytest.mark.parametrize("run, high", [("tt", 1.2), ("slow_cold", 1.08), ("fast_hot", 1.32), ("tt_sample_3", 1.2)])
def test_logic_high_of_each_run_folder(run, high):
    assert plots.logic_high(run) == high


def test_a_run_of_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        plots.logic_high("no_corner")


# TRIM SEARCH
def _search_waves():
    """Release at 0.5 us and edges on every whole microsecond. A -delta and a +delta measurement decide
    on edges 3 and 5 and on 7 and 9, the code goes 16, 8, 12, and CAL_DONE rises just after edge 10."""
    time = np.arange(0, 12.5, 0.01) * PERIOD
    cycles = time / PERIOD
    level = {name: np.zeros(len(time)) for name in NAMES[1:]}
    level["clk"] = np.where(cycles % 1 < 0.5, HIGH, 0.0)
    level["rst_n"] = np.where(cycles > 0.5, HIGH, 0.0)
    level["cal_done"] = np.where(cycles > 10.05, HIGH, 0.0)
    for edge in (3, 5, 7, 9):
        level["cmp_en"][(cycles > edge - 0.4) & (cycles < edge + 0.4)] = HIGH
    for fall, minus in ((2, True), (4, False), (6, True), (8, False)):
        level["hold_trk"][(cycles > fall - 0.8) & (cycles < fall)] = HIGH
        if minus:
            level["tgt_neg"][(cycles > fall - 0.8) & (cycles < fall + 1.5)] = HIGH
    code = np.select([cycles < 2.05, cycles < 6.05, cycles < 10.05], [0, 16, 8], 12)
    for bit in range(5):
        level[f"trim{bit}"] = np.where((code >> bit) & 1, HIGH, 0.0)
    return Waves(NAMES, np.column_stack([time] + [level[name] for name in NAMES[1:]]))


def test_search_track_reads_the_code_of_each_cycle_and_the_plus_compares():
    cycles, trim, compares = plots.search_track(_search_waves(), HIGH)
    assert list(cycles) == list(range(1, 11))
    assert list(trim) == [0, 16, 16, 16, 16, 8, 8, 8, 8, 12]
    assert compares == [5, 9]


def _write_table(path, waves):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, waves.table, header=" ".join(NAMES), comments=" ")


def test_search_plot_from_a_cal_folder(tmp_path):
    _write_table(tmp_path / "spec" / "cal" / "tt" / "cal.dat", _search_waves())
    _write_table(tmp_path / "spec" / "cal" / "tt_sample_1" / "cal.dat", _search_waves())
    plots.main([str(tmp_path / "spec"), "--only", "cal", "--out", str(tmp_path / "out")])
    assert (tmp_path / "out" / "trim_search.png").stat().st_size > 1000


# MISSING AND GARBLED INPUTS
def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a sign-off folder"):
        plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "out")])


def test_a_garbled_cal_table_fails(tmp_path):
    table = tmp_path / "spec" / "cal" / "tt" / "cal.dat"
    table.parent.mkdir(parents=True)
    table.write_text(" time clk\n 0 1.2\n 1e-9 garbled\n")
    with pytest.raises(SystemExit, match="not a number"):
        plots.main([str(tmp_path / "spec"), "--only", "cal", "--out", str(tmp_path / "out")])


def test_a_cal_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "cal").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no cal run"):
        plots.main([str(tmp_path / "spec"), "--only", "cal", "--out", str(tmp_path / "out")])


def test_an_sndr_run_without_parameters_fails(tmp_path):
    (tmp_path / "spec" / "sndr" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="parameters.json"):
        plots.main([str(tmp_path / "spec"), "--only", "model", "--out", str(tmp_path / "out")])


def test_a_garbled_parameter_file_fails(tmp_path):
    run = tmp_path / "spec" / "sndr" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "parameters.json").write_text('{"converter": {"beta": "garbled"')
    with pytest.raises(SystemExit, match="not a parameter file"):
        plots.main([str(tmp_path / "spec"), "--only", "model", "--out", str(tmp_path / "out")])


def test_a_missing_layout_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="missing"):
        plots.main([str(tmp_path / "spec"), "--only", "layout", "--gds", str(tmp_path / "none.gds"),
                    "--out", str(tmp_path / "out")])


def test_an_unknown_part_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path), "--only", "spectra"])


def test_search_track_without_a_plus_compare_fails():
    waves = _search_waves()
    waves.table[:, NAMES.index("tgt_neg")] = HIGH
    with pytest.raises(WaveError, match="no \\+delta compare"):
        plots.search_track(waves, HIGH)
