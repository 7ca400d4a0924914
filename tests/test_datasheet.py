import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bowsar import codes, overrange, report, sine, waves
from bowsar.waves import WaveError
from model import loop, quantizer
from model.converter import Converter, Noise

import synth

CASES = Path(__file__).parent / "cases"
QUARTER = 0.25  # V, +1/4 FS, code 64
BEYOND = 1.25  # V


def _overrange(tmp_path, after, before=(0, 1, 0, 0), beyond=(255,) * 5, over=BEYOND, name="overrange.dat"):
    values = list(before) + list(beyond) + list(after)
    inputs = [0.0] * len(before) + [over] * len(beyond) + [QUARTER] * len(after)
    return waves.read(synth.write(tmp_path / name, synth.frames(values, inputs, step=1e-8)))


def _run_post(tmp_path, monkeypatch, bench, measure):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 300\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    report.run(bench, measure)


def _post_stops(tmp_path, monkeypatch, bench, measure):
    with pytest.raises(SystemExit) as stop:
        _run_post(tmp_path, monkeypatch, bench, measure)
    assert stop.value.code != 0


# OVERRANGE
def test_overrange_known_answer(tmp_path):
    after = [30, 55, 62, 66, 64, 66, 64, 64, 65, 64, 64]
    found, values, expected, errors = overrange.figures(_overrange(tmp_path, after), synth.HIGH)

    # offset: (mean of 0, 1, 0, 0 + mean of the last three after the return, 1, 0, 0) / 2
    offset = (0.25 + 1 / 3) / 2
    assert found["offset_lsb"] == pytest.approx(offset)
    assert found["first_error_lsb"] == pytest.approx(-34 - offset)
    assert found["recovery_conversions"] == 6
    assert found["beyond_code_min"] == found["beyond_code_max"] == 255
    assert list(expected[4:9]) == [320] * 5
    assert len(errors) == len(after)


@pytest.mark.parametrize("excursion", [2, -2])
def test_overrange_counts_a_late_excursion_of_either_sign(tmp_path, excursion):
    after = [30, 62, 64, 64, 64 + excursion, 64, 64, 64, 64, 64, 64]
    found, *_ = overrange.figures(_overrange(tmp_path, after, before=(0, 0, 0, 0)), synth.HIGH)
    assert found["recovery_conversions"] == 5


def test_overrange_recovered_at_once(tmp_path):
    found, *_ = overrange.figures(_overrange(tmp_path, [64] * 10, before=(0, 0, 0, 0)), synth.HIGH)
    assert found["recovery_conversions"] == 0
    assert found["worst_error_lsb"] == pytest.approx(0)


def test_overrange_recovery_worst_in_both_orders():
    assert overrange.recovery([-3, 0.5, -1.5, 0.2, 0.1]) == 3
    assert overrange.recovery([0.1, 0.2, -1.5, 0.5, -3]) == 5


def test_overrange_sees_the_negative_side(tmp_path):
    table = _overrange(tmp_path, [-30, 60, 64, 64, 64, 64, 64, 64], beyond=(-256,) * 5, over=-BEYOND)
    found, *_ = overrange.figures(table, synth.HIGH)
    assert found["beyond_code_min"] == -256
    assert found["recovery_conversions"] == 2


def test_overrange_that_never_settles_fails(tmp_path):
    with pytest.raises(ValueError):
        overrange.figures(_overrange(tmp_path, [30, 40, 50, 55, 58, 60, 61, 62, 64, 60]), synth.HIGH)


def test_overrange_without_an_input_beyond_full_scale_fails(tmp_path):
    with pytest.raises(ValueError):
        overrange.figures(_overrange(tmp_path, [64] * 8, over=0.9), synth.HIGH)


def test_overrange_off_a_code_centre_fails(tmp_path):
    values = [0] * 4 + [255] * 5 + [64] * 8
    inputs = [0.0] * 4 + [BEYOND] * 5 + [QUARTER + 0.4 * codes.LSB] * 8
    with pytest.raises(ValueError):
        overrange.figures(waves.read(synth.write(tmp_path / "o.dat", synth.frames(values, inputs, step=1e-8))), synth.HIGH)


def test_overrange_measure_prints_codes_and_cpu(tmp_path, monkeypatch, capsys):
    _overrange(tmp_path, [30, 55, 62, 66, 64, 65, 64, 64, 65, 64, 64])
    _run_post(tmp_path, monkeypatch, "overrange", overrange.measure)
    out = capsys.readouterr().out
    assert "recovery_conversions = 4" in out
    assert f"cpu_seconds_per_conversion = {300 / 20:.6g}" in out
    assert "codes: 0 1 0 0 255" in out


def test_overrange_missing_table_stops(tmp_path, monkeypatch):
    _post_stops(tmp_path, monkeypatch, "overrange", overrange.measure)


def test_overrange_garbled_table_stops(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled.dat", tmp_path / "overrange.dat")
    _post_stops(tmp_path, monkeypatch, "overrange", overrange.measure)


# SINE
def test_differences_known_answer_in_both_orders():
    found = sine.differences([1, 2, 3, 5], [1, 3, 3, 3])
    assert found["worst_difference_lsb"] == 2
    assert found["rms_difference_lsb"] == pytest.approx(np.sqrt(5 / 4))
    assert found["mean_difference_lsb"] == pytest.approx(0.25)
    swapped = sine.differences([1, 3, 3, 3], [1, 2, 3, 5])
    assert swapped["worst_difference_lsb"] == 2
    assert swapped["mean_difference_lsb"] == pytest.approx(-0.25)


def test_differences_need_equal_records():
    with pytest.raises(ValueError):
        sine.differences([1, 2], [1])
    with pytest.raises(ValueError):
        sine.differences([], [])


def _sine(tmp_path, trim=(13,), name="sine.dat"):
    """Thirteen conversions of a sine at their own codes, with TRIM_OUT stepping through the words in trim."""
    inputs = 0.7071 * np.sin(2 * np.pi * np.arange(13) / 13)
    values = np.round(inputs / codes.LSB).astype(int)
    columns = synth.frames(values, inputs, step=1e-8)
    words = np.asarray(trim)[np.arange(len(columns["time"])) * len(trim) // len(columns["time"])]
    for bit in range(sine.TRIM_BITS):
        columns[f"trim_out{bit}"] = np.where((words >> bit) & 1 == 1, synth.HIGH, 0.0)
    synth.write(tmp_path / name, columns)
    return values, inputs


def test_trim_code_is_read_from_trim_out(tmp_path):
    _sine(tmp_path)
    table = waves.read(tmp_path / "sine.dat")
    times, _, _ = codes.calibrated_codes(table, synth.HIGH)
    assert sine.trim_code(table, times, synth.HIGH) == 13


def test_trim_code_that_changes_fails(tmp_path):
    _sine(tmp_path, trim=(13, 12))
    table = waves.read(tmp_path / "sine.dat")
    times, _, _ = codes.calibrated_codes(table, synth.HIGH)
    with pytest.raises(WaveError):
        sine.trim_code(table, times, synth.HIGH)


def test_header_is_the_run_deck_ahead_of_its_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models mos_tt\n.temp 27\n.include cells.spice\nv1 a 0 1\n.end\n")
    header = sine.run_header(tmp_path, tmp_path)
    assert header.read_text() == ".lib models mos_tt\n.temp 27\n"


def test_header_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models mos_tt\n.end\n")
    with pytest.raises(WaveError):
        sine.run_header(tmp_path, tmp_path)


def _nominal(folder, spent, code, spice=None, dac=1e-3):
    """A converter of the plan's loop with noise, which the sine bench must leave out, and its figures."""
    weight, alpha = 2.59, 0.85
    shaped = replace(loop.designed(0.9, weight), alpha=alpha)
    built = Converter(weights=tuple(quantizer.NOMINAL), beta=0.95, loop=shaped, g=weight / alpha, ratios=None,
                      noise=Noise(dac=dac, comparator=1e-3))
    figures = {name: getattr(shaped, name) for name in ("p1", "b1", "p2", "b2a", "b2b", "alpha")}
    return built, {**figures, "g": built.g, "static_gain": 8.0}


def test_prediction_leaves_the_noise_out(tmp_path, monkeypatch):
    from model import sndr
    monkeypatch.setattr(sndr, "converter_at", lambda *given, **named: _nominal(*given, **named, dac=0.05))
    inputs = 0.7071 * np.sin(2 * np.pi * np.arange(26) / 13)
    got, _ = sine.predicted(inputs, 13, tmp_path, {})
    assert np.max(np.abs(got - inputs / codes.LSB)) < 2


def test_sine_measure_prints_both_records(tmp_path, monkeypatch, capsys):
    from model import sndr
    values, _ = _sine(tmp_path)
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n.include cells.spice\n.end\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    asked = []

    def nominal(folder, spent, code, spice=None):
        asked.append((code, spice))
        return _nominal(folder, spent, code)

    monkeypatch.setattr(sndr, "converter_at", nominal)
    _run_post(tmp_path, monkeypatch, "sine", sine.measure)
    out = capsys.readouterr().out
    assert asked == [(13, (str(tmp_path / "model" / "header.spice"), str(tmp_path / "cells.spice")))]
    assert "trim_code = 13" in out
    assert "model_g = 3.04706" in out
    assert "transistor codes: " + " ".join(str(value) for value in values) in out
    assert "worst_difference_lsb = " in out
    assert (tmp_path / "model" / "header.spice").read_text() == ".temp 27\n"


def test_sine_missing_table_stops(tmp_path, monkeypatch):
    _post_stops(tmp_path, monkeypatch, "sine", sine.measure)


def test_sine_garbled_table_stops(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled.dat", tmp_path / "sine.dat")
    _post_stops(tmp_path, monkeypatch, "sine", sine.measure)
