import shutil
from pathlib import Path

import numpy as np
import pytest

from bowsar import codes, overrange, report, sine, waves
from bowsar.waves import WaveError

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


def _modelled(monkeypatch, word=13, shift=0):
    """The model run replaced by one that returns the inputs' own codes plus shift, for trim word 'word'."""
    asked = []

    def model_run(folder, inputs):
        asked.append(folder)
        return np.round(np.asarray(inputs) / codes.LSB).astype(int) + shift, word, 30.0

    monkeypatch.setattr(sine, "model_run", model_run)
    return asked


def test_sine_measure_prints_both_records(tmp_path, monkeypatch, capsys):
    values, _ = _sine(tmp_path)
    asked = _modelled(monkeypatch, shift=np.array([0, 1, 0, -2] + [0] * 9))
    _run_post(tmp_path, monkeypatch, "sine", sine.measure)
    out = capsys.readouterr().out
    assert asked == [tmp_path]
    assert "trim_code = 13" in out
    assert "transistor codes: " + " ".join(str(value) for value in values) in out
    assert "worst_difference_lsb = 2\n" in out
    assert f"rms_difference_lsb = {np.sqrt(5 / 13):.6g}" in out
    assert f"mean_difference_lsb = {1 / 13:.6g}" in out
    assert f"cpu_seconds_per_conversion = {300 / 13:.6g}" in out


def test_sine_trim_word_other_than_trim_out_stops(tmp_path, monkeypatch):
    _sine(tmp_path)
    _modelled(monkeypatch, word=12)
    _post_stops(tmp_path, monkeypatch, "sine", sine.measure)


def test_sine_missing_table_stops(tmp_path, monkeypatch):
    _post_stops(tmp_path, monkeypatch, "sine", sine.measure)


def test_sine_garbled_table_stops(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled.dat", tmp_path / "sine.dat")
    _post_stops(tmp_path, monkeypatch, "sine", sine.measure)
