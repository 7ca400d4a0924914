from dataclasses import replace

import numpy as np
import pytest

from bowsar.waves import WaveError
from model import blocks, converter, loop, noise, quantizer, sndr, spectrum, trim
from model.converter import Converter, Noise, Supply

import synth

CASES = __import__("pathlib").Path(__file__).parent / "cases"
WEIGHT = 2.57  # g*alpha
RATIOS = (377 / 400, 540 / 548)
COUNT = 2**14


def _converter(**changes):
    built = Converter(weights=tuple(quantizer.NOMINAL), beta=0.95, loop=loop.designed(0.9, WEIGHT), g=WEIGHT, ratios=RATIOS)
    return replace(built, **changes)


def _white_sndr(sigma, amplitude, count=COUNT, band=loop.BAND):
    """Expected SNDR of a coherent sine of the given amplitude in white noise of rms sigma."""
    bins = int(band * count / loop.RATE) - 1
    return 10 * np.log10(amplitude**2 * count / (4 * bins * sigma**2))


# QUANTIZATION FLOOR
def test_ideal_quantizer_floor_rises_40_db_per_decade():
    ideal = _converter(loop=loop.ideal(WEIGHT), beta=1.0)
    frequency = spectrum.coherent(converter.CYCLES, COUNT)
    inputs = converter.sine(COUNT + converter.WARM_UP, frequency)
    codes = converter.run(ideal, inputs, np.random.default_rng(1))
    error = (codes * quantizer.LSB - inputs)[converter.WARM_UP:]
    assert spectrum.slope_db_per_decade(error, 200, 2e3) == pytest.approx(40, abs=2.5)
    assert spectrum.slope_db_per_decade(error, 2e3, 10e3) == pytest.approx(40, abs=2.5)


def test_floor_without_the_filter_is_flat():
    flat = _converter(g=0.0, beta=1.0)
    frequency = spectrum.coherent(converter.CYCLES, COUNT)
    inputs = converter.sine(COUNT + converter.WARM_UP, frequency)
    error = (converter.run(flat, inputs, np.random.default_rng(1)) * quantizer.LSB - inputs)[converter.WARM_UP:]
    assert abs(spectrum.slope_db_per_decade(error, 200, 2e3)) < 3


def test_designed_loop_gives_the_planned_quantization_floor():
    assert converter.sndr_db(_converter(), np.random.default_rng(1)) == pytest.approx(103, abs=1.5)
    assert converter.sndr_db(_converter(g=0.0), np.random.default_rng(1)) == pytest.approx(66.9, abs=1)


# SNDR
@pytest.mark.parametrize("sigma", [1e-4, 3e-4])
def test_sndr_of_a_noisy_sine(sigma):
    rng = np.random.default_rng(7)
    amplitude = 10 ** (-3 / 20)
    frequency = spectrum.coherent(49, COUNT)
    values = converter.sine(COUNT, frequency) + sigma * rng.standard_normal(COUNT)
    expected = _white_sndr(sigma, amplitude)
    assert spectrum.sndr_db(values, frequency) == pytest.approx(expected, abs=0.4)


def test_sndr_sees_a_doubled_noise_power():
    rng = np.random.default_rng(7)
    frequency = spectrum.coherent(49, COUNT)
    white = rng.standard_normal(COUNT)
    base = spectrum.sndr_db(converter.sine(COUNT, frequency) + 2e-4 * white, frequency)
    doubled = spectrum.sndr_db(converter.sine(COUNT, frequency) + 2e-4 * np.sqrt(2) * white, frequency)
    assert base - doubled == pytest.approx(3.01, abs=0.05)


def test_sndr_counts_in_band_distortion():
    frequency = spectrum.coherent(49, COUNT)
    tone = converter.sine(COUNT, frequency)
    third = 1e-3 * converter.sine(COUNT, 3 * frequency, level_db=0)
    assert spectrum.sndr_db(tone + third, frequency) == pytest.approx(20 * np.log10(10 ** (-3 / 20) / 1e-3), abs=0.01)


def test_sndr_ignores_noise_out_of_band():
    frequency = spectrum.coherent(49, COUNT)
    tone = converter.sine(COUNT, frequency)
    far = 1e-2 * converter.sine(COUNT, spectrum.coherent(2001, COUNT), level_db=0)
    small = 1e-6 * np.random.default_rng(2).standard_normal(COUNT)
    assert spectrum.sndr_db(tone + far + small, frequency) > 100


@pytest.mark.parametrize("frequency", [300.0, 5e3])
def test_sndr_refuses_a_tone_off_bin_or_out_of_band(frequency):
    with pytest.raises(ValueError):
        spectrum.sndr_db(converter.sine(COUNT, frequency), frequency)


@pytest.mark.parametrize("values", [np.zeros(100), np.full(COUNT, np.nan)])
def test_sndr_refuses_a_short_or_garbled_record(values):
    with pytest.raises(ValueError):
        spectrum.sndr_db(values, spectrum.coherent(49, len(values)))


# NOISE SOURCES
def test_ktc_known_answer():
    assert noise.ktc(1e-12, 26.85) == pytest.approx(91.0e-6, rel=2e-3)
    assert noise.ktc(1e-12, 26.85, samples=2) == pytest.approx(np.sqrt(2) * 91.0e-6, rel=2e-3)
    with pytest.raises(ValueError):
        noise.ktc(0.0, 27)


def test_flicker_density_known_answer():
    rate = loop.RATE
    sequence = noise.flicker(np.random.default_rng(4), 2**16, 1e-6, rate)
    frequency = np.fft.rfftfreq(2**16, 1 / rate)
    density = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / (rate * 2**16)
    inside = (frequency > 100) & (frequency < 1000)
    assert np.mean(density[inside] * frequency[inside]) == pytest.approx(1e-12, rel=0.15)


def test_unshaped_sources_set_the_sndr():
    """Top-plate kT/C reaches the codes unshaped, so it gives the white-noise SNDR of its input-referred
    rms. Noise at integrator 1's input misses the b2b path, which passes 0.9 of it at DC."""
    sigma = 2e-4
    expected = _white_sndr(sigma, 10 ** (-3 / 20))
    at_top = _converter(noise=Noise(dac=0.95 * sigma))
    at_filter = _converter(noise=Noise(residue=0.95 * sigma))
    assert converter.sndr_db(at_top, np.random.default_rng(3)) == pytest.approx(expected, abs=0.5)
    assert converter.sndr_db(at_filter, np.random.default_rng(3)) == pytest.approx(expected - 20 * np.log10(0.9), abs=0.5)


def test_comparator_and_hold_noise_are_shaped():
    sigma = 1e-3
    unshaped = _white_sndr(sigma / 0.95, 10 ** (-3 / 20))
    decisions = _converter(noise=Noise(comparator=sigma))
    held = _converter(noise=Noise(hold=sigma / WEIGHT))
    assert converter.sndr_db(decisions, np.random.default_rng(3)) > unshaped + 20
    assert converter.sndr_db(held, np.random.default_rng(3)) > unshaped + 20


def test_flicker_reaches_the_codes():
    quiet = converter.sndr_db(_converter(), np.random.default_rng(3))
    noisy = converter.sndr_db(_converter(noise=Noise(flicker=20e-6)), np.random.default_rng(3))
    assert noisy < quiet - 10


# LOOP
def test_designed_loop_is_the_fir_ntf():
    designed = loop.designed(0.9, WEIGHT)
    assert designed.b1 == pytest.approx(designed.b2a + designed.b2b)
    assert loop.ntf(designed, WEIGHT, [0.0])[0] == pytest.approx(0.01)
    assert np.allclose(loop.poles(designed, WEIGHT), 0, atol=1e-6)


def test_loop_weights_of_the_plan():
    planned = loop.designed(0.9, 2.53)
    assert (planned.b1, planned.b2a, planned.b2b) == pytest.approx((0.80, 0.445, 0.356), abs=2e-3)


def test_second_pair_of_the_wrong_sign_or_weight_fails():
    with pytest.raises(ValueError):
        converter.sndr_db(_converter(g=-WEIGHT), np.random.default_rng(1))
    full = converter.sndr_db(_converter(noise=Noise(comparator=1e-3)), np.random.default_rng(1))
    half = converter.sndr_db(_converter(g=WEIGHT / 2, noise=Noise(comparator=1e-3)), np.random.default_rng(1))
    assert half < full - 4
    assert not loop.stable(loop.designed(0.9, WEIGHT), 2 * WEIGHT)


def test_gain_scaling_keeps_the_nominal_point_and_moves_the_leak():
    designed = loop.designed(0.9, WEIGHT)
    assert loop.at_gain(designed, 1.0, RATIOS) == designed
    low, high = loop.at_gain(designed, 0.9, RATIOS), loop.at_gain(designed, 1.1, RATIOS)
    assert low.p1 < designed.p1 < high.p1
    assert low.b2b < designed.b2b < high.b2b


# DAC WEIGHTS
def test_heavy_msb_costs_sndr():
    heavy = quantizer.NOMINAL.copy()
    heavy[0] += 0.3
    heavy *= 511 / heavy.sum()
    assert converter.sndr_db(_converter(weights=tuple(heavy)), np.random.default_rng(1)) == pytest.approx(67.7, abs=1)


def test_drawn_weights_spread_as_their_units():
    drawn = quantizer.drawn_weights(np.random.default_rng(5), 0.002, 400)
    assert np.allclose(drawn.sum(axis=1), 511)
    assert np.std(drawn[:, 0]) == pytest.approx(16 * 0.002 * 0.5 * np.sqrt(2), rel=0.2)


@pytest.mark.parametrize("weights", [quantizer.NOMINAL[:8], quantizer.NOMINAL[::-1], np.full(9, np.nan)])
def test_wrong_weights_fail(weights):
    with pytest.raises(ValueError):
        quantizer.Sar(weights)


def test_sar_finds_the_code_below_its_input():
    sar = quantizer.Sar(quantizer.NOMINAL, beta=1.0)
    for code in (0, 1, 255, 256, 300, 511):
        level = (code - 256 + 0.5) * quantizer.LSB
        assert sar.convert(level, np.zeros(9))[0] == code


# WORST DRAW
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_draws_in_both_orders(order):
    figures = [74.2, 71.3, 80.0][::order]
    index, value = spectrum.worst(figures)
    assert value == 71.3 and figures[index] == 71.3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_draw_of_the_model_in_both_orders(order):
    draws = []
    for error in (0.05, 0.3, 0.0):
        weights = quantizer.NOMINAL.copy()
        weights[0] += error
        draws.append(_converter(weights=tuple(weights * 511 / weights.sum())))
    draws = draws[::order]
    figures = [converter.sndr_db(draw, np.random.default_rng(1)) for draw in draws]
    index, _ = spectrum.worst(figures)
    assert draws[index].weights[0] == pytest.approx(256.3 * 511 / 511.3)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        spectrum.worst([])


# TRIM
GAINS = tuple(7.84 * ((24 + np.arange(32)) / 36) ** 0.6)  # tail IBIAS*(24 + code)/2, A as I^0.6


def test_search_without_noise_rounds_to_the_null():
    found = trim.search(trim.Trim(GAINS, 8.07, 0.0), np.random.default_rng(0), resets=10)
    assert set(found) == {13}
    assert trim.search(trim.Trim(GAINS, 8.2, 0.0), np.random.default_rng(0))[0] == 14


def test_search_with_compare_noise_leaves_resets_outside_5_percent():
    """At 2.9% rms per compare, 1.7% of resets end outside 5%, and none at the budget's 0.5% rms."""
    rng = np.random.default_rng(11)
    noisy = trim.Trim(GAINS, 8.07, 0.029)
    assert trim.expected_share_outside(noisy) == pytest.approx(0.0171, abs=5e-4)
    assert trim.share_outside(noisy, rng, 20000) == pytest.approx(0.0171, abs=0.004)
    budget = trim.Trim(GAINS, 8.07, 0.005)
    assert trim.share_outside(budget, rng, 20000) == 0
    wider = trim.Trim(GAINS, 8.2, 0.029)
    assert trim.share_outside(wider, rng, 20000) == pytest.approx(trim.expected_share_outside(wider), abs=0.006)
    assert trim.expected_share_outside(wider) > 2 * trim.expected_share_outside(noisy)


def test_code_odds_add_up():
    assert trim.code_odds(trim.Trim(GAINS, 8.07, 0.02)).sum() == pytest.approx(1)


@pytest.mark.parametrize("gains", [GAINS[:31], (0.0,) + GAINS[1:], (np.nan,) * 32])
def test_trim_needs_a_gain_for_every_code(gains):
    with pytest.raises(ValueError):
        trim.Trim(gains, 8.07, 0.01)


def test_gain_after_trim_moves_the_loop():
    table = trim.Trim(GAINS, 8.07, 0.0)
    at_12 = _converter()
    found, code = converter.after_search(at_12, table, 12, np.random.default_rng(0))
    assert code == 13
    assert found.loop == loop.at_gain(at_12.loop, GAINS[13] / GAINS[12], RATIOS)
    assert found.loop.p1 > at_12.loop.p1


# SUPPLY
def test_supply_step_moves_the_mean_code():
    """A top-plate shift of one LSB per 60 mV raises the mean of 8 codes by one LSB."""
    lsb = 0.95 * quantizer.LSB
    stepped = _converter(supply=Supply(shift=lsb / 0.06), noise=Noise(comparator=0.1 * lsb))
    supply = np.r_[np.zeros(40), np.full(40, 0.06)]
    codes = converter.run(stepped, np.full(80, 0.3 * quantizer.LSB), np.random.default_rng(2), supply=supply)
    assert np.mean(codes[72:]) - np.mean(codes[32:40]) == pytest.approx(1.0, abs=0.25)


def test_comparator_offset_is_shaped():
    """The loop holds the mean code within |NTF(DC)| = 1% of a comparator offset, where the same shift
    on the top plates moves it in full."""
    lsb = 0.95 * quantizer.LSB
    inputs = np.full(200, 0.3 * quantizer.LSB)
    rng = np.random.default_rng(2)
    centre = np.mean(converter.run(_converter(noise=Noise(comparator=0.1 * lsb)), inputs, rng)[40:])
    offset = np.mean(converter.run(_converter(offset=8 * lsb, noise=Noise(comparator=0.1 * lsb)), inputs, rng)[40:])
    assert abs(offset - centre) < 0.3


def test_supply_moves_the_loop_gain():
    moved = _converter(supply=Supply(gain=0.5))
    supply = np.r_[np.zeros(10), np.full(10, 0.06)]
    (p1, _, _, _, _), moving = converter._coefficients(moved, supply)
    assert moving
    assert p1[0] == pytest.approx(moved.loop.p1)
    assert p1[-1] == pytest.approx(loop.at_gain(moved.loop, 1.03, RATIOS).p1)


def test_supply_needs_one_value_a_conversion():
    with pytest.raises(ValueError):
        converter.run(_converter(), np.zeros(10), np.random.default_rng(0), supply=np.zeros(9))


# BLOCK FIGURES
def _frames(coefficients, sign=1, r1=8e-3, r3=-12e-3, offset=0.0, step=5e-9):
    """A table that follows the recursion exactly, laid out as a frames run writes it: after a clear
    cycle, frames of four cycles from cycle 2 with the residue from the middle of the first, u1 in the
    second, u2 in the third and f from the hold's release in the middle of the third. sign reverses the
    residues, and offset is added to every state."""
    c = coefficients
    u1 = u2 = 0.0
    states = []
    for r in (sign * r1, 0.0, sign * r3):
        u1 = c.p1 * u1 + c.b1 * r
        u2 = c.p2 * u2 + c.b2a * u1 + c.b2b * r
        states.append((r, u1, u2, c.alpha * u2))
    states = np.array(states)
    time = np.arange(0, 13.5 * blocks.CLOCK_PERIOD, step)
    cycle = time / blocks.CLOCK_PERIOD - 2
    started = cycle >= 0
    frame = np.clip(np.floor(cycle / 4).astype(int), 0, 2)
    phase = cycle - 4 * np.floor(cycle / 4)
    top = np.where(started & (phase >= 0.5) & (phase < 1), states[frame, 0], 0.0) + offset
    out = np.where(started & (phase >= 1) & (phase < 2), states[frame, 1], np.where(started & (phase >= 2), states[frame, 2], 0.0)) + offset
    held = np.where(phase >= 2.5, frame, frame - 1)
    level = np.where(started & (held >= 0), states[np.clip(held, 0, 2), 3], 0.0) + offset
    return {"time": time, "topp": 0.5 - top / 2, "topn": 0.5 + top / 2, "outp": 0.5 - out / 2,
            "outn": 0.5 + out / 2, "fp": 0.5 + level / 2, "fn": 0.5 - level / 2}


def _runs(tmp_path, coefficients, **changes):
    forward = synth.write(tmp_path / "frames.dat", _frames(coefficients, 1, **changes))
    backward = synth.write(tmp_path / "frames_reversed.dat", _frames(coefficients, -1, **changes))
    return forward, backward


TRUTH = loop.Filter(p1=0.907, b1=0.830, p2=0.889, b2a=0.457, b2b=0.358, alpha=0.891)


@pytest.mark.parametrize("offset", [0.0, 2e-3])
def test_loop_frames_known_answer_with_offsets(tmp_path, offset):
    found = blocks.loop_frames(*_runs(tmp_path, TRUTH, offset=offset))
    for name in ("p1", "b1", "p2", "b2a", "b2b", "alpha"):
        assert getattr(found, name) == pytest.approx(getattr(TRUTH, name), rel=1e-6)


def test_loop_frames_off_the_recursion_fail(tmp_path):
    forward, backward = _runs(tmp_path, TRUTH)
    columns = _frames(TRUTH)
    late = (columns["time"] > 11 * blocks.CLOCK_PERIOD) & (columns["time"] < 12 * blocks.CLOCK_PERIOD)
    columns["outn"] = np.where(late, columns["outn"] + 0.5e-3, columns["outn"])
    with pytest.raises(WaveError):
        blocks.loop_frames(synth.write(tmp_path / "frames.dat", columns), backward)


def test_loop_frames_read_a_reversed_hold(tmp_path):
    flipped = replace(TRUTH, alpha=-0.891)
    assert blocks.loop_frames(*_runs(tmp_path, flipped)).alpha == pytest.approx(-0.891)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_time.dat", "frames_cut.dat", "absent.dat"])
def test_garbled_or_missing_frames_fail(name, tmp_path):
    """A table that is not a frames run, one that ends early, and one that was never written, as either run."""
    _, backward = _runs(tmp_path, TRUTH)
    with pytest.raises(WaveError):
        blocks.loop_frames(CASES / name, backward)
    with pytest.raises(WaveError):
        blocks.loop_frames(backward, CASES / name)


def test_frames_without_a_residue_fail(tmp_path):
    with pytest.raises(WaveError):
        blocks.loop_frames(*_runs(tmp_path, TRUTH, r1=0.0))


def test_figures_read_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("weight_b8 = 255.5\nnoise\nweight_b8 = 255.998\ntop_plate_beta = 0.949909\n")
    assert blocks.figures(log, ["weight_b8", "top_plate_beta"]) == {"weight_b8": 255.998, "top_plate_beta": 0.949909}


@pytest.mark.parametrize("text", ["top_plate_beta = 0.95\n", "weight_b8 = nan\n", "weight_b8 = 12x\n"])
def test_figures_missing_or_garbled_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(WaveError):
        blocks.figures(log, ["weight_b8"])


def test_figures_of_a_missing_log_fail(tmp_path):
    with pytest.raises(WaveError):
        blocks.figures(tmp_path / "run.log", ["weight_b8"])


# SNDR BENCH
def test_null_gain_known_answer_and_sign():
    assert sndr.null_gain(8.0, 1e-3, 0.08, 1.0) == pytest.approx(8.0 * (1 - 1 / 161))
    assert sndr.null_gain(8.0, -1e-3, 0.08, 1.0) == pytest.approx(8.0 * (1 + 1 / 159))


def test_null_gain_needs_a_positive_amplifier_share():
    with pytest.raises(ValueError):
        sndr.null_gain(8.0, -0.2, 0.08, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_both_orders(order):
    gains = [7.2, 7.9, 8.3, 8.05][::order]
    assert gains[sndr.nearest_code(gains)] == 8.05


def test_deck_takes_the_header_and_the_netlist(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.08\n")
    netlist.write_text(".subckt loop_core a b\n.ends loop_core\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = sndr.deck("sndr_frames.sp", tmp_path, {"code": 7}).read_text().splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert not any("char/" in line or "loop_core.sp" in line for line in includes)
    assert any(line.endswith("cells/loop_switches.sp") and line.split()[1].startswith("/") for line in includes)
    assert lines[-4:] == [f".include {header}", f".include {netlist}", ".param code=7", ".end"]


def test_deck_options_follow_the_header(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".option reltol=1e-4 chgtol=1e-15\n")
    netlist.write_text(".subckt loop_core a b\n.ends loop_core\n")
    lines = sndr.deck("sndr_frames.sp", tmp_path, {"code": 7}, header, netlist, "reltol=3e-3").read_text().splitlines()
    assert lines[-5:] == [f".include {header}", f".include {netlist}", ".option reltol=3e-3", ".param code=7", ".end"]


def test_deck_needs_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        sndr.deck("sndr_frames.sp", tmp_path)


@pytest.mark.parametrize("text", ["Error: unknown subckt: xdac\n", "doAnalyses: TRAN:  Timestep too small\n",
                                  "run simulation(s) aborted\n"])
def test_a_stopped_run_is_seen(text):
    assert sndr.STOPS.search("Circuit: frames\n" + text)


def test_bench_needs_its_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(SystemExit) as stopped:
        sndr.main()
    assert stopped.value.code != 0


# PARAMETER FILES
def _stored(tmp_path, built, **figures):
    path = tmp_path / "parameters.json"
    table = trim.Trim(tuple(np.linspace(5.9, 10.1, 32)), 8.07, 0.0047)
    converter.save(path, built, trim=table, code=13, sndr_db=80.2, **figures)
    return path, table


def test_parameters_load_back_into_the_same_converter(tmp_path):
    built = _converter(weights=(256.03, 127.98, 64.01, 32.0, 15.99, 8.0, 4.0, 2.0, 1.0), beta=0.9499,
                       loop=loop.Filter(p1=0.900, b1=0.823, p2=0.890, b2a=0.455, b2b=0.357, alpha=0.844), g=3.01,
                       ratios=None, noise=Noise(dac=20e-6, residue=145e-6, amplifier=144e-6, hold=157e-6,
                                                flicker=7.5e-6, comparator=614e-6), offset=-1e-4)
    path, table = _stored(tmp_path, built)
    loaded = converter.load(path)
    assert loaded == built
    assert converter.load_trim(path) == table
    assert converter.sndr_db(loaded, np.random.default_rng(5)) == converter.sndr_db(built, np.random.default_rng(5))


def test_parameters_without_a_trim_table(tmp_path):
    path = tmp_path / "parameters.json"
    converter.save(path, _converter())
    assert converter.load(path) == _converter()
    assert converter.load_trim(path) is None


@pytest.mark.parametrize("change", [
    lambda record: record.pop("converter"),
    lambda record: record["converter"]["loop"].pop("b2a"),
    lambda record: record["converter"]["noise"].update(hum=1e-6),
    lambda record: record["converter"]["weights"].pop(),
    lambda record: record["converter"].update(g="three"),
    lambda record: record["converter"].update(beta=float("nan")),
])
def test_garbled_parameters_fail(tmp_path, change):
    import json

    path, _ = _stored(tmp_path, _converter())
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        converter.load(path)


@pytest.mark.parametrize("text", [None, "", "{\"converter\": ", "[1, 2]"])
def test_missing_or_unreadable_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        converter.load(path)


def test_garbled_trim_table_fails(tmp_path):
    import json

    path, _ = _stored(tmp_path, _converter())
    record = json.loads(path.read_text())
    record["trim"]["gains"] = record["trim"]["gains"][:31]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        converter.load_trim(path)


# SNDR BENCH RUNS
def _canned_blocks(monkeypatch, tmp_path):
    """simulate() and the frames' solve replaced by fixed figures, recording each deck's parameters."""
    asked = []
    gains = {f"gain_code_{code}": 6.0 + 0.135 * code for code in range(32)}
    printed = {
        "dac_weights.sp": {**{name: 2.0 ** (8 - bit) for bit, name in enumerate(sndr.WEIGHTS)},
                           "top_plate_beta": 0.95, "top_plate_c": 20.6e-12},
        "sndr_gain.sp": gains,
        "sndr_balance.sp": {"cal_swing": -1e-3, "reference_v": 1.0, "static_gain": 8.01, "target_transfer": 0.07,
                            "flicker_1hz": 7.5e-6, "integrator1_rms": 144e-6, "cs1_sampled_rms": 145e-6},
        "cal_noise.sp": {"noise_3sigma_pct": 1.41, "comparator_noise_uv": 614.0, "second_pair_weight": 3.0,
                         "c_fp_ff": 354.0},
        "sndr_frames.sp": {},
    }

    def simulate(name, folder, names, params=None, spent=None, spice=None):
        asked.append((name, dict(params or {}), spice))
        return {key: printed[name][key] for key in names}

    monkeypatch.setattr(sndr, "simulate", simulate)
    monkeypatch.setattr(sndr, "spiceinit", lambda folder: None)
    monkeypatch.setattr(sndr.blocks, "loop_frames", lambda *paths: TRUTH)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    return asked


def test_a_given_trim_code_skips_the_gain_run_and_the_search(monkeypatch, tmp_path):
    asked = _canned_blocks(monkeypatch, tmp_path)
    built, figures = sndr.converter_at(tmp_path, {}, code=20, spice=("h.spice", "n.spice"))
    assert [name for name, _, _ in asked] == ["dac_weights.sp", "sndr_balance.sp", "cal_noise.sp", "sndr_frames.sp"]
    assert all(params.get("code", 20) == 20 and spice == ("h.spice", "n.spice") for _, params, spice in asked)
    assert figures["trim_code"] == 20 and built.loop == TRUTH and built.g == 3.0
    assert built.noise.comparator == pytest.approx(614e-6)


def test_the_search_picks_the_frames_code(monkeypatch, tmp_path):
    asked = _canned_blocks(monkeypatch, tmp_path)
    _, figures = sndr.converter_at(tmp_path, {}, rng=np.random.default_rng(0))
    codes = {name: params.get("code") for name, params, _ in asked}
    assert codes["sndr_balance.sp"] == 15  # 8.025 V/V, the nearest to 8
    assert codes["sndr_frames.sp"] == figures["trim_code"]
    assert figures["switch_load"] == pytest.approx(8.01 / 8.025)


def test_every_sndr_run_writes_its_parameters(monkeypatch, tmp_path):
    _canned_blocks(monkeypatch, tmp_path)
    monkeypatch.setattr(converter, "sndr_db", lambda built, rng: 79.5)
    figures = sndr.measure(tmp_path, {})
    stored = __import__("json").loads((tmp_path / sndr.PARAMETERS).read_text())
    assert converter.load(tmp_path / sndr.PARAMETERS).loop == TRUTH
    assert stored["code"] == figures["trim_code"] and stored["sndr_db"] == 79.5 and stored["seed"] == 3
    assert converter.load_trim(tmp_path / sndr.PARAMETERS).gains[15] == pytest.approx(8.01)
