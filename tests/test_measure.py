import numpy as np
import pytest

from bowsar import codes, convert, cputime, shaping, supply, waves
from bowsar.waves import WaveError

import loopmodel
import synth

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# TABLES
def test_table_reads_names_and_columns(tmp_path):
    table = waves.read(synth.write(tmp_path / "t.dat", {"time": np.array([0.0, 1.0]), "v(xdut.cal_done)": np.array([0.0, 1.2])}))
    assert list(table["xdut.cal_done"]) == [0.0, 1.2]


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_time.dat"])
def test_garbled_table_fails(name):
    with pytest.raises(WaveError):
        waves.read(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError):
        waves.read(tmp_path / "absent.dat")


def test_missing_vector_fails(tmp_path):
    table = waves.read(synth.write(tmp_path / "t.dat", {"time": np.array([0.0, 1.0]), "a": np.array([0.0, 1.0])}))
    with pytest.raises(WaveError):
        table["b"]


# EDGES AND WORDS
def test_crossings_tell_rising_from_falling():
    time = np.arange(0, 10.0)
    value = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 1.0])
    assert list(codes.crossings(time, value, 0.5, rising=True)) == [1.5, 6.5]
    assert list(codes.crossings(time, value, 0.5, rising=False)) == [4.5]


def test_twos_complement():
    assert list(codes.signed([0, 64, 255, 256, 448, 511])) == [0, 64, 255, -256, -64, -1]


def test_codes_and_inputs_are_read_per_conversion(tmp_path):
    columns = synth.frames([-64, 63, 1, -2], [-0.25, 0.246, 0.004, -0.008])
    table = waves.read(synth.write(tmp_path / "c.dat", columns))
    times, values = codes.valid_codes(table, synth.HIGH)
    assert list(values) == [-64, 63, 1, -2]
    _, volts = codes.sampled_inputs(table, times, synth.HIGH)
    assert np.allclose(volts, [-0.25, 0.246, 0.004, -0.008])


def test_inputs_are_read_before_the_kick_of_the_release(tmp_path):
    columns = synth.frames([64, -64], [0.25, -0.25])
    time, track = columns["time"], columns["dac_trk"]
    after = np.flatnonzero((track[:-1] > 0) & (track[1:] == 0)) + 1
    for name, kick in (("inp", 3e-3), ("inn", -3e-3)):
        columns[name] = columns[name].copy()
        columns[name][after] += kick
    table = waves.read(synth.write(tmp_path / "c.dat", columns))
    times, _ = codes.valid_codes(table, synth.HIGH)
    instants, volts = codes.sampled_inputs(table, times, synth.HIGH)
    assert np.allclose(volts, [0.25, -0.25])
    assert np.all((instants > time[after - 1]) & (instants <= time[after]))


# CODE ERROR
def test_code_error_known_answer_in_both_orders():
    got = [-64, -63, 64, 66]
    want = [-64, -64, 64, 64]
    assert codes.worst_code_error(got, want) == pytest.approx(1.25)
    assert codes.worst_code_error(got[::-1], want[::-1]) == pytest.approx(1.25)


def test_code_error_removes_offset_only():
    assert codes.worst_code_error([-61, 67], [-64, 64]) == pytest.approx(0)
    assert codes.worst_code_error([-66, 66], [-64, 64]) == pytest.approx(2)


def test_code_error_needs_codes():
    with pytest.raises(ValueError):
        codes.worst_code_error([], [])


def test_convert_judges_every_code_after_cal_done(tmp_path):
    values = [-64, -64, -61, -64, 64, 64, 64, 64]
    inputs = [-0.25] * 4 + [0.25] * 4
    table = waves.read(synth.write(tmp_path / "c.dat", synth.frames(values, inputs)))
    found, _, got, expected = convert.figures(table, synth.HIGH)
    assert found["conversions"] == 8
    assert list(expected) == [-64] * 4 + [64] * 4
    assert found["code_error_lsb"] == pytest.approx(2.625)


def test_convert_leaves_off_centre_codes_to_the_shaping_figures(tmp_path):
    off = 0.25 + 0.37 * codes.LSB
    values = [-64, -63, 64, 64, 66, 63, 62, 66]
    inputs = [-0.25] * 2 + [0.25] * 2 + [off] * 4
    table = waves.read(synth.write(tmp_path / "c.dat", synth.frames(values, inputs)))
    found, *_ = convert.figures(table, synth.HIGH)
    assert found["code_error_lsb"] == pytest.approx(0.75)
    assert found["off_centre_conversions"] == 4
    assert found["conversions"] == 8


def test_convert_needs_a_code_centre(tmp_path):
    off = 0.25 + 0.37 * codes.LSB
    table = waves.read(synth.write(tmp_path / "c.dat", synth.frames([64, 65], [off, off])))
    with pytest.raises(ValueError):
        convert.figures(table, synth.HIGH)


# LOOP STATES
def _shaped(tmp_path, weight=2.98, alpha=0.87, name="c.dat"):
    inputs = loopmodel.bench_inputs()
    states, values = loopmodel.run(inputs, g=weight, alpha=alpha)
    volts = [level * codes.LSB for level in inputs]
    path = synth.write(tmp_path / name, synth.frames(list(values), volts, step=1e-8, states=states))
    return waves.read(path), states


def test_loop_states_are_read_at_their_edges(tmp_path):
    table, states = _shaped(tmp_path)
    times, _ = codes.valid_codes(table, synth.HIGH)
    got = codes.loop_states(table, times, synth.HIGH)
    for read, written in zip(got, states):
        assert np.allclose(read, written, rtol=0, atol=1e-9)


def test_loop_states_need_their_lines(tmp_path):
    table, _ = _shaped(tmp_path)
    times, _ = codes.valid_codes(table, synth.HIGH)
    table.table[:, table.names.index("hold_con")] = 0
    with pytest.raises(WaveError):
        codes.loop_states(table, times, synth.HIGH)


def test_loop_states_need_ordered_edges(tmp_path):
    table, _ = _shaped(tmp_path)
    times, _ = codes.valid_codes(table, synth.HIGH)
    column = table.names.index("sel1")
    table.table[:, column] = np.roll(table.table[:, column], int(0.8 * synth.PERIOD / 5e-9))
    with pytest.raises(WaveError):
        codes.loop_states(table, times, synth.HIGH)


def test_shaping_known_answer(tmp_path):
    table, _ = _shaped(tmp_path)
    times, _, _ = codes.calibrated_codes(table, synth.HIGH)
    found, _ = shaping.figures(table, synth.HIGH, times, 2.98)
    assert found["alpha"] == pytest.approx(0.87, rel=1e-4)
    assert found["g_alpha"] == pytest.approx(2.98 * 0.87, rel=1e-4)
    assert found["ntf_db"] == pytest.approx(shaping.inband_db(loopmodel.DESIGN, 2.98 * 0.87), abs=0.01)
    assert found["fit_residual_pct"] < 0.01


def test_shaping_sees_a_missing_hold(tmp_path):
    table, _ = _shaped(tmp_path, alpha=0.0)
    times, _, _ = codes.calibrated_codes(table, synth.HIGH)
    with pytest.raises(ValueError):
        shaping.figures(table, synth.HIGH, times, 2.98)


def _weighed(tmp_path, held, weight=2.9, quantum=(0.0, 0.0, 0.0), name="weight.dat"):
    """A weight run of three conversions: the first sees f = 0, the next two see held[0] and held[1]."""
    f = np.array([held[0], held[1], 0.0])
    seen = np.array([0.0, held[0], held[1]])
    r = -weight * seen + np.asarray(quantum)
    states = (r, np.array([1e-3, 2e-3, 3e-3]), np.array([4e-3, 5e-3, 6e-3]), f)
    return synth.write(tmp_path / name, synth.frames([0, 0, 0], [0, 0, 0], step=1e-8, states=states))


@pytest.mark.parametrize("held", [(-0.035, 0.035), (0.035, -0.035)])
def test_second_pair_weight_known_answer_in_both_orders(tmp_path, held):
    table = waves.read(_weighed(tmp_path, held))
    assert shaping.second_pair_weight(table, synth.HIGH) == pytest.approx(2.9, rel=1e-4)


def test_second_pair_weight_sees_the_sign(tmp_path):
    table = waves.read(_weighed(tmp_path, (-0.035, 0.035), weight=-1.45))
    assert shaping.second_pair_weight(table, synth.HIGH) == pytest.approx(-1.45, rel=1e-4)


def test_second_pair_weight_within_one_decision(tmp_path):
    table = waves.read(_weighed(tmp_path, (-0.035, 0.035), quantum=(0.0, 3.7e-3, 0.0)))
    assert shaping.second_pair_weight(table, synth.HIGH) == pytest.approx(2.9 + 3.7e-3 / 0.07, rel=1e-4)


@pytest.mark.parametrize("held", [(0.035, 0.02), (-0.004, 0.004)])
def test_second_pair_weight_needs_both_signs_and_a_step(tmp_path, held):
    table = waves.read(_weighed(tmp_path, held))
    with pytest.raises(ValueError):
        shaping.second_pair_weight(table, synth.HIGH)


def _modelled(monkeypatch, shift=0):
    """convert's model run replaced by one that returns the transistors' own codes plus shift."""
    def model_run(folder, inputs):
        return np.round(np.asarray(inputs) / codes.LSB).astype(int) + shift, 12, 30.0
    monkeypatch.setattr(convert, "model_run", model_run)


def test_convert_measure_prints_codes_and_cpu(tmp_path, monkeypatch, capsys):
    from bowsar import report
    _modelled(monkeypatch)
    _shaped(tmp_path, name="convert.dat")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 320\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    report.run("convert", convert.measure)
    out = capsys.readouterr().out
    assert "code_error_lsb = " in out
    assert "ntf_db" not in out
    conversions = len(loopmodel.bench_inputs())
    assert f"cpu_seconds_per_conversion = {320 / conversions:.6g}" in out


def test_shaping_measure_prints_the_loop_and_counts_the_weight_run(tmp_path, monkeypatch, capsys):
    from bowsar import report
    _shaped(tmp_path, name="shaping.dat")
    _weighed(tmp_path, (-0.035, 0.035), weight=2.98)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 320\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    report.run("shaping", shaping.measure)
    out = capsys.readouterr().out
    assert "g = 2.98" in out
    assert "ntf_db = " in out
    conversions = len(loopmodel.bench_inputs())
    assert f"cpu_seconds_per_conversion = {320 / (conversions + 3):.6g}" in out


def _shaping_exits(tmp_path, monkeypatch):
    """The shaping bench's post script on tmp_path must stop with a non-zero code."""
    from bowsar import report
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 320\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        report.run("shaping", shaping.measure)
    assert stop.value.code != 0


def test_shaping_measure_fails_without_the_weight_run(tmp_path, monkeypatch):
    _shaped(tmp_path, name="shaping.dat")
    _shaping_exits(tmp_path, monkeypatch)


def test_convert_without_cal_done_fails(tmp_path):
    columns = synth.frames([0, 0], [0, 0])
    columns["cal_done"][:] = 0
    with pytest.raises(WaveError):
        convert.figures(waves.read(synth.write(tmp_path / "c.dat", columns)), synth.HIGH)


# SUPPLY STEP
@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_supply_shift_in_both_directions(tmp_path, first, second):
    values = [first] * 10 + [second] * 8
    table = waves.read(synth.write(tmp_path / "s.dat", synth.frames(values, [0] * 18)))
    step = 2e-6 + 9 * 13 * synth.PERIOD + 5 * synth.PERIOD
    found = supply.figures(table, synth.HIGH, step)
    assert found["code_shift_lsb"] == pytest.approx(3)


def test_supply_needs_eight_each_side(tmp_path):
    table = waves.read(synth.write(tmp_path / "s.dat", synth.frames([0] * 12, [0] * 12)))
    with pytest.raises(WaveError):
        supply.figures(table, synth.HIGH, 2e-6 + 8 * 13 * synth.PERIOD)


# CPU TIME
def test_cpu_time_adds_the_reports_of_each_analysis(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 50\nother\nTotal analysis time (seconds) = 250\n")
    assert cputime.per_conversion(log, 10) == pytest.approx(30)
    log.write_text("Total analysis time (seconds) = 250\nTotal analysis time (seconds) = 50\n")
    assert cputime.per_conversion(log, 10) == pytest.approx(30)


def test_cpu_time_fails_on_one_garbled_report(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 50\nTotal analysis time (seconds) = 2.5.1\n")
    with pytest.raises(WaveError):
        cputime.analysis_seconds(log)


def test_cpu_time_fails_without_report(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = soon\n")
    with pytest.raises(WaveError):
        cputime.analysis_seconds(log)
    with pytest.raises(WaveError):
        cputime.analysis_seconds(tmp_path / "absent.log")


# CALIBRATION
def _search(tmp_path, done_after, fp_mv, found=13, trial=13, seen=7.9):
    """A search with a -delta measurement (reference at cycle 9, decisions 11 to 19) and a +delta one
    (reference at cycle 28, decision 31), whose amplifier turns an X1 step of 12 mV into seen times it."""
    time = np.arange(0, 130 * synth.PERIOD, 10e-9)
    cycle = time / synth.PERIOD
    release = 3.3 * synth.PERIOD
    columns = {"time": time, "clk": np.where(np.mod(cycle, 1) < 0.5, synth.HIGH, 0.0)}
    columns["rst_n"] = np.where(time > release, synth.HIGH, 0.0)
    columns["cal_done"] = np.where(time > release + (done_after + 0.2) * synth.PERIOD, synth.HIGH, 0.0)
    enabled = (cycle > 10.5) & (cycle < 19.5) | (cycle > 30.5) & (cycle < 31.5)
    columns["cmp_en"] = np.where(enabled, synth.HIGH, 0.0)
    columns["fp"] = 0.5 + np.where(cycle > 30, fp_mv, -fp_mv / 2) * 1e-3 / 2
    columns["fn"] = 0.5 - np.where(cycle > 30, fp_mv, -fp_mv / 2) * 1e-3 / 2
    columns["topp"] = np.full_like(time, 0.5)
    columns["topn"] = np.full_like(time, 0.5)
    columns["hold_trk"] = np.where((cycle > 8) & (cycle < 9) | (cycle > 27) & (cycle < 28), synth.HIGH, 0.0)
    columns["tgt_neg"] = np.where((cycle > 8) & (cycle < 21), synth.HIGH, 0.0)
    x1 = np.where((cycle > 9.5) & (cycle < 21), -12e-3, 0.0) + np.where((cycle > 28.5) & (cycle < 40), 12e-3, 0.0)
    columns["x1p"] = 0.5 + x1 / 2
    columns["x1n"] = 0.5 - x1 / 2 + 3e-3
    columns["outp"] = 0.3 + seen * x1 / 2
    columns["outn"] = 0.32 - seen * x1 / 2
    for bit in range(5):
        columns[f"trim_out{bit}"] = np.full_like(time, synth.HIGH if (found >> bit) & 1 else 0.0)
        columns[f"trim{bit}"] = np.full_like(time, synth.HIGH if (trial >> bit) & 1 else 0.0)
    return waves.read(synth.write(tmp_path / "cal.dat", columns))


def _gain_table(path, gain, code, amp_en=True, offset=0.02):
    """A gain analysis: X1 at +1 mV from 14 us and at -1 mV from 15 us, the output gain times X1."""
    time = np.arange(0, 16e-6, 10e-9)
    drive = np.where(time > 14e-6, 1e-3, 0.0) - np.where(time > 15e-6, 2e-3, 0.0)
    columns = {"time": time, "clk": np.zeros_like(time)}
    columns["x1p"] = 0.5 + drive / 2
    columns["x1n"] = 0.5 - drive / 2
    columns["outp"] = 0.3 + offset + gain * drive / 2
    columns["outn"] = 0.3 - gain * drive / 2
    columns["amp_en"] = np.full_like(time, synth.HIGH if amp_en else 0.0)
    columns["sel1"] = np.full_like(time, synth.HIGH)
    columns["sel2"] = np.zeros_like(time)
    for bit in range(5):
        columns[f"trim{bit}"] = np.full_like(time, synth.HIGH if (code >> bit) & 1 else 0.0)
    return waves.read(synth.write(path, columns))


def _gains(tmp_path, values, **changes):
    tables = {code: _gain_table(tmp_path / f"gain_{code}.dat", gain, code, **changes) for code, gain in values.items()}
    return lambda code: tables[code]


GAINS = {0: 5.9, 12: 7.84, 13: 7.6, 31: 10.1}


def test_cal_counts_cycles_and_reads_the_code(tmp_path):
    from bowsar import cal
    found = cal.figures(_search(tmp_path, 95, 8.0), synth.HIGH, _gains(tmp_path, GAINS))
    assert found["done_cycles"] == 95
    assert found["trim_code"] == 13
    assert found["second_pair_max_mv"] == pytest.approx(8.0, rel=1e-3)
    assert found["main_pair_reset_mv"] == pytest.approx(0, abs=1e-6)


def test_cal_gains_known_answer(tmp_path):
    from bowsar import cal
    found = cal.figures(_search(tmp_path, 95, 8.0), synth.HIGH, _gains(tmp_path, GAINS))
    assert found["found_gain"] == pytest.approx(7.6, rel=1e-4)
    assert found["gain_error_pct"] == pytest.approx(5.0, abs=1e-3)
    assert found["untrimmed_error_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert found["gain_code_0"] == pytest.approx(5.9, rel=1e-4)
    assert found["gain_code_31"] == pytest.approx(10.1, rel=1e-4)


def test_cal_gain_error_is_a_magnitude(tmp_path):
    from bowsar import cal
    found = cal.figures(_search(tmp_path, 95, 8.0), synth.HIGH, _gains(tmp_path, {**GAINS, 13: 8.4}))
    assert found["gain_error_pct"] == pytest.approx(5.0, abs=1e-3)


def test_cal_search_response_against_the_trial_code(tmp_path):
    from bowsar import cal
    search = _search(tmp_path, 95, 8.0, found=12, trial=13, seen=7.9)
    found = cal.figures(search, synth.HIGH, _gains(tmp_path, GAINS))
    assert found["trim_code"] == 12
    assert found["search_trial_code"] == 13
    assert found["search_gain"] == pytest.approx(7.9, rel=1e-4)
    assert found["search_response_pct"] == pytest.approx(100 * (7.9 / 7.6 - 1), abs=1e-3)
    assert found["gain_error_pct"] == pytest.approx(2.0, abs=1e-3)


def test_cal_counts_the_edge_that_raises_done(tmp_path):
    from bowsar import cal
    table = _search(tmp_path, 95, 8.0)
    cycle = table.time / synth.PERIOD
    table.table[:, table.names.index("cal_done")] = np.where(cycle >= 98.0, synth.HIGH, 0.0)
    assert cal.done_cycles(table, synth.HIGH)[0] == 95


def test_cal_without_done_fails(tmp_path):
    from bowsar import cal
    table = _search(tmp_path, 95, 8.0)
    table.table[:, table.names.index("cal_done")] = 0
    with pytest.raises(WaveError):
        cal.figures(table, synth.HIGH, _gains(tmp_path, GAINS))


def test_cal_missing_gain_analysis_fails(tmp_path):
    from bowsar import cal
    gains = _gains(tmp_path, {code: gain for code, gain in GAINS.items() if code != 31})
    with pytest.raises(KeyError):
        cal.figures(_search(tmp_path, 95, 8.0), synth.HIGH, gains)
    with pytest.raises(WaveError):
        waves.read(tmp_path / "gain_31.dat")


def test_cal_gain_at_the_wrong_code_fails(tmp_path):
    from bowsar import cal
    table = _gain_table(tmp_path / "gain_13.dat", 7.6, 14)
    with pytest.raises(WaveError):
        cal.coded_gain(table, synth.HIGH, 13)


def test_cal_gain_with_the_amplifier_off_fails(tmp_path):
    from bowsar import cal
    with pytest.raises(WaveError):
        cal.open_loop_gain(_gain_table(tmp_path / "g.dat", 7.6, 13, amp_en=False), synth.HIGH)


def test_cal_gain_without_a_drive_fails(tmp_path):
    from bowsar import cal
    table = _gain_table(tmp_path / "g.dat", 7.6, 13)
    table.table[:, table.names.index("x1p")] = 0.5
    table.table[:, table.names.index("x1n")] = 0.5
    with pytest.raises(WaveError):
        cal.open_loop_gain(table, synth.HIGH)


def test_cal_needs_both_measurements(tmp_path):
    from bowsar import cal
    table = _search(tmp_path, 95, 8.0)
    table.table[:, table.names.index("tgt_neg")] = 0
    with pytest.raises(WaveError):
        cal.figures(table, synth.HIGH, _gains(tmp_path, GAINS))


# SUPPLY GAIN
def _supply_gain(path, before, after, code_after=12):
    """Gain analysis with a supply step at 16 us: plateaus at 14, 15, 16.5 and 17.5 us."""
    time = np.arange(0, 18.5e-6, 10e-9)
    drive = (np.where((time > 14e-6) & (time < 15e-6) | (time > 16.5e-6) & (time < 17.5e-6), 1e-3, 0.0)
             - np.where((time > 15e-6) & (time < 16e-6) | (time > 17.5e-6), 1e-3, 0.0))
    gain = np.where(time > 16e-6, after, before)
    code = np.where(time > 16e-6, code_after, 12)
    columns = {"time": time, "vdda": np.where(time > 16.05e-6, 1.14, 1.2)}
    columns["x1p"] = 0.5 + drive / 2
    columns["x1n"] = 0.5 - drive / 2
    columns["outp"] = 0.31 + gain * drive / 2
    columns["outn"] = 0.3 - gain * drive / 2
    columns["amp_en"] = np.full_like(time, synth.HIGH)
    columns["sel1"] = np.full_like(time, synth.HIGH)
    columns["sel2"] = np.zeros_like(time)
    for bit in range(5):
        columns[f"trim{bit}"] = np.where((code >> bit) & 1 == 1, synth.HIGH, 0.0)
    return waves.read(synth.write(path, columns))


@pytest.mark.parametrize("before, after, change", [(8.0, 7.92, -1.0), (7.92, 8.0, 100 * (8.0 / 7.92 - 1))])
def test_supply_gain_change_in_both_directions(tmp_path, before, after, change):
    found = supply.gain_figures(_supply_gain(tmp_path / "g.dat", before, after), synth.HIGH)
    assert found["gain_before"] == pytest.approx(before, rel=1e-4)
    assert found["gain_after"] == pytest.approx(after, rel=1e-4)
    assert found["gain_step_pct"] == pytest.approx(change, abs=1e-3)
    assert found["gain_code"] == 12


def test_supply_gain_needs_a_step(tmp_path):
    table = _supply_gain(tmp_path / "g.dat", 8.0, 7.9)
    table.table[:, table.names.index("vdda")] = 1.2
    with pytest.raises(WaveError):
        supply.gain_figures(table, synth.HIGH)


def test_supply_gain_at_another_code_after_the_step_fails(tmp_path):
    with pytest.raises(WaveError):
        supply.gain_figures(_supply_gain(tmp_path / "g.dat", 8.0, 7.9, code_after=13), synth.HIGH)


# PRINTING
def test_report_prints_figures(capsys):
    from bowsar import report
    report.run("bench", lambda: {"code_error_lsb": 1.5})
    assert capsys.readouterr().out == "code_error_lsb = 1.5\n"


def test_report_fails_on_a_missing_run(tmp_path, monkeypatch):
    from bowsar import convert, report
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        report.run("convert", convert.measure)
    assert stop.value.code != 0


def test_convert_measure_needs_no_loop_nodes(tmp_path, monkeypatch, capsys):
    from bowsar import report
    _modelled(monkeypatch, shift=1)
    synth.write(tmp_path / "convert.dat", synth.frames([-64, 64], [-0.25, 0.25]))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 120\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    report.run("convert", convert.measure)
    out = capsys.readouterr().out
    assert "code_error_lsb = 0" in out
    assert "cpu_seconds_per_conversion = 60" in out
    assert "model codes: -63 65\n" in out and "model_delta_lsb = 1\n" in out


def test_shaping_measure_fails_without_loop_nodes(tmp_path, monkeypatch):
    synth.write(tmp_path / "shaping.dat", synth.frames([-64, 64], [-0.25, 0.25]))
    _weighed(tmp_path, (-0.035, 0.035), weight=2.98)
    _shaping_exits(tmp_path, monkeypatch)


# MODEL AGAINST TRANSISTORS
RUN_DECK = """* run at tt, 1.2 V, 27 C
.lib /pdk/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.include cells.spice
.param bypass=1 trim_word=12
vtrim0 trim_in0 0 {vddd*trim_word}
.param trim_word=13
.end
"""


def test_run_sources_read_the_header_and_the_last_trim_word(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(RUN_DECK)
    header, word = convert.run_sources(deck)
    assert header.splitlines() == RUN_DECK.splitlines()[:4]
    assert word == 13


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".include cells.spice\n", ""),
    lambda text: text.replace(".param trim_word=13\n", "").replace(" trim_word=12", ""),
    lambda text: text.replace("bypass=1", "bypass=0"),
    lambda text: text.replace("trim_word=13", "trim_word=13.5"),
    lambda text: text.replace("trim_word=13", "trim_word=32"),
    lambda text: text.replace("trim_word=13", "trim_word=word"),
    None,
])
def test_run_sources_of_a_missing_or_garbled_deck_fail(tmp_path, change):
    deck = tmp_path / "run.sp"
    if change is not None:
        deck.write_text(change(RUN_DECK))
    with pytest.raises(waves.WaveError):
        convert.run_sources(deck)


@pytest.mark.parametrize("order", [1, -1])
def test_model_delta_known_answer(order):
    inputs = np.array([-0.25] * 8 + [0.25] * 16)
    transistors = np.array([-64] * 8 + [64] * 15 + [65])
    model = np.array([-70] * 8 + [63] * 8 + [64] * 8)
    found = convert.model_delta(model[::order], transistors[::order], inputs[::order])
    assert found == pytest.approx(64 + 1 / 16 - 63.5)
    assert convert.model_delta(transistors, model, inputs) == found


@pytest.mark.parametrize("model, inputs", [([64] * 3, [0.25] * 4), ([64] * 4, [-0.25] * 4)])
def test_model_delta_needs_matching_codes_and_a_positive_input(model, inputs):
    with pytest.raises(ValueError):
        convert.model_delta(model, [64] * 4, inputs)


def test_convert_fails_when_the_model_cannot_run(tmp_path, monkeypatch):
    from bowsar import report
    synth.write(tmp_path / "convert.dat", synth.frames([-64, 64], [-0.25, 0.25]))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 120\n")
    (tmp_path / "run.sp").write_text(RUN_DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        report.run("convert", convert.measure)
    assert stop.value.code != 0 and "cells.spice" in str(stop.value.code)


# CODES AFTER THE SEARCH
def _startup(path, values, done_after=96, trim=6, f_mv=-11.2):
    """Reset released at 0.3 periods, CAL_DONE raised by rising edge done_after, then one conversion per
    code at +1/4 FS from the next cycle, with FP - FN at f_mv until just before the first decision."""
    done = (done_after + 0.01) * synth.PERIOD
    columns = synth.frames(values, [0.25] * len(values), start=(done_after + 1) * synth.PERIOD, calibrated=done)
    time = columns["time"]
    cycle = time / synth.PERIOD
    columns["clk"] = np.where(np.mod(cycle, 1) < 0.5, synth.HIGH, 0.0)
    columns["rst_n"] = np.where(cycle > 0.3, synth.HIGH, 0.0)
    level = np.where(cycle < done_after + 0.95, f_mv * 1e-3, 0.0)
    columns["fp"], columns["fn"] = 0.5 + level / 2, 0.5 - level / 2
    for bit in range(5):
        columns[f"trim_out{bit}"] = np.full_like(time, synth.HIGH if (trim >> bit) & 1 else 0.0)
    return synth.write(path, columns)


@pytest.mark.parametrize("values, error", [([55, 78, 56, 66, 63, 64], 14 + 1 / 3),
                                            ([64, 63, 66, 56, 78, 55], 14 + 1 / 3),
                                            ([64, 64, 63, 64, 65, 64], 1)])
def test_startup_judges_every_code_after_the_search(tmp_path, values, error):
    from bowsar import startup
    found, got = startup.figures(waves.read(_startup(tmp_path / "s.dat", values)), synth.HIGH)
    assert list(got) == values
    assert found["code_error_lsb"] == pytest.approx(error)
    assert found["conversions"] == 6


def test_startup_counts_cycles_and_reads_the_search_state(tmp_path):
    from bowsar import startup
    found, _ = startup.figures(waves.read(_startup(tmp_path / "s.dat", [64] * 6, 94, 26, 0.4)), synth.HIGH)
    assert found["done_cycles"] == 94
    assert found["trim_code"] == 26
    assert found["first_f_mv"] == pytest.approx(0.4, rel=1e-3)
    found, _ = startup.figures(waves.read(_startup(tmp_path / "s.dat", [64] * 6)), synth.HIGH)
    assert (found["done_cycles"], found["trim_code"]) == (96, 6)
    assert found["first_f_mv"] == pytest.approx(-11.2, rel=1e-3)


def test_startup_needs_six_codes(tmp_path):
    from bowsar import startup
    with pytest.raises(WaveError):
        startup.figures(waves.read(_startup(tmp_path / "s.dat", [64] * 5)), synth.HIGH)


@pytest.mark.parametrize("column", ["rst_n", "trim_out4", "fn"])
def test_startup_needs_its_lines(tmp_path, column):
    from bowsar import startup
    path = _startup(tmp_path / "s.dat", [64] * 6)
    table = waves.read(path)
    names = [name for name in table.names if name != column]
    synth.write(path, {name: table[name] for name in names})
    with pytest.raises(WaveError):
        startup.figures(waves.read(path), synth.HIGH)


def test_startup_measure_prints_codes_and_cpu(tmp_path, monkeypatch, capsys):
    from bowsar import report, startup
    _startup(tmp_path / "startup.dat", [55, 78, 56, 66, 63, 64])
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 820\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    report.run("startup", startup.measure)
    out = capsys.readouterr().out
    assert "codes: 55 78 56 66 63 64\n" in out
    assert "cpu_seconds = 820" in out and "done_cycles = 96" in out


def test_startup_without_a_run_fails(tmp_path, monkeypatch):
    from bowsar import report, startup
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        report.run("startup", startup.measure)
    assert stop.value.code != 0
