import numpy as np
import pytest

from bowsar import shaping

import loopmodel

LIMIT_DB = -29.0

# Loop filter at trim code 12 (loop_filter bench) and g*alpha (second_pair bench), schematic
CORNERS = {
    "tt": ({"p1": 0.899588, "b1": 0.796725, "p2": 0.900977, "b2a": 0.436296, "b2b": 0.34696}, 2.568),
    "slow_cold": ({"p1": 0.899719, "b1": 0.804003, "p2": 0.902493, "b2a": 0.438478, "b2b": 0.349501}, 2.834),
    "fast_hot": ({"p1": 0.888273, "b1": 0.770942, "p2": 0.889802, "b2a": 0.422669, "b2b": 0.337273}, 2.531),
}
TRIMMED = [0.95, 1.0, 1.05]  # amplifier gain against tt's at code 12, as the search leaves it
MARGIN_DB = 1.0


def _gain(coefficients):
    return coefficients["b1"] / (1 - coefficients["p1"])


def _trimmed(corner, factor):
    coefficients, _ = CORNERS[corner]
    return loopmodel.at_gain(coefficients, factor * _gain(CORNERS["tt"][0]) / _gain(coefficients))


# FIT
def test_fit_recovers_the_loop():
    states, _ = loopmodel.run(loopmodel.bench_inputs(), offset=0.4e-3)
    fitted = shaping.fit(*states)
    for name, value in loopmodel.DESIGN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)
    assert fitted["alpha"] == pytest.approx(0.87, rel=1e-6)
    assert shaping.worst_residual(fitted) < 1e-6


def test_fit_reads_a_reversed_hold():
    r, u1, u2, f = loopmodel.run(loopmodel.bench_inputs())[0]
    assert shaping.fit(r, u1, u2, -f)["alpha"] == pytest.approx(-0.87, rel=1e-6)


def test_fit_sees_a_state_off_the_recursion():
    r, u1, u2, f = loopmodel.run(loopmodel.bench_inputs())[0]
    u2 = u2.copy()
    u2[20] += 0.5 * np.std(u2)
    assert shaping.fit(r, u1, u2, f)["u2_residual_pct"] > 5


@pytest.mark.parametrize("count", [0, 5])
def test_fit_needs_enough_conversions(count):
    states, _ = loopmodel.run(loopmodel.bench_inputs()[-count:] if count else [])
    with pytest.raises(ValueError):
        shaping.fit(*states)


def test_fit_needs_moving_states():
    still = [np.full(32, value) for value in (1e-3, 8e-3, 60e-3, 52e-3)]
    with pytest.raises(ValueError):
        shaping.fit(*still)


def test_fit_rejects_garbled_states():
    r, u1, u2, f = loopmodel.run(loopmodel.bench_inputs())[0]
    u1 = u1.copy()
    u1[3] = np.nan
    with pytest.raises(ValueError):
        shaping.fit(r, u1, u2, f)
    with pytest.raises(ValueError):
        shaping.fit(r[:-1], u1, u2, f)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_in_both_orders(order):
    values = [0.5, 7.0, 2.0][::order]
    fitted = dict(zip(("u1_residual_pct", "u2_residual_pct", "f_residual_pct"), values))
    assert shaping.worst_residual(fitted) == 7.0


# NTF
def test_inband_known_answers():
    design = loopmodel.DESIGN
    assert shaping.inband_db(design, 2.594) == pytest.approx(-32.36, abs=0.02)
    assert shaping.inband_db(design, 2.594 / 2) == pytest.approx(-26.33, abs=0.02)
    assert shaping.inband_db(design, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_ntf_is_the_designed_fir():
    p = 0.9
    equal = {"p1": p, "b1": 1.0, "p2": p, "b2a": p / 2.5, "b2b": p / 2.5}
    frequency = np.array([0.0, 1e3, 2e3])
    z = np.exp(-2j * np.pi * frequency / shaping.RATE)
    assert np.allclose(shaping.ntf(equal, 2.5, frequency), (1 - p * z) ** 2)


@pytest.mark.parametrize("weight", [2.594 * 1.6, -2.594])
def test_unstable_or_reversed_loop_fails(weight):
    with pytest.raises(ValueError):
        shaping.inband_db(loopmodel.DESIGN, weight)


def test_inband_needs_a_finite_weight():
    with pytest.raises(ValueError):
        shaping.inband_db(loopmodel.DESIGN, float("nan"))


# LIMIT
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("factor", TRIMMED)
def test_limit_passes_the_built_loop(corner, factor):
    _, weight = CORNERS[corner]
    assert shaping.inband_db(_trimmed(corner, factor), weight) < LIMIT_DB - MARGIN_DB


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_limit_passes_the_untrimmed_loop_of_the_convert_bench(corner):
    coefficients, weight = CORNERS[corner]
    assert shaping.inband_db(coefficients, weight) < LIMIT_DB - MARGIN_DB


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("factor", TRIMMED)
def test_limit_fails_a_missing_or_half_filter(corner, factor):
    _, weight = CORNERS[corner]
    trimmed = _trimmed(corner, factor)
    halved = dict(trimmed, b1=trimmed["b1"] / 2, b2a=trimmed["b2a"] / 2, b2b=trimmed["b2b"] / 2)
    assert shaping.inband_db(trimmed, 0.0) > LIMIT_DB + MARGIN_DB
    assert shaping.inband_db(trimmed, weight / 2) > LIMIT_DB + MARGIN_DB
    assert shaping.inband_db(halved, weight) > LIMIT_DB + MARGIN_DB


def test_gain_model_keeps_the_nominal_point():
    assert loopmodel.at_gain(loopmodel.DESIGN, 1.0) == pytest.approx(loopmodel.DESIGN)
    low, high = loopmodel.at_gain(loopmodel.DESIGN, 0.9), loopmodel.at_gain(loopmodel.DESIGN, 1.1)
    assert low["p1"] < loopmodel.DESIGN["p1"] < high["p1"]
    assert low["b2b"] < loopmodel.DESIGN["b2b"] < high["b2b"]


def test_bench_states_give_the_designed_ntf():
    states, codes = loopmodel.run(loopmodel.bench_inputs(), g=2.98, alpha=0.87)
    fitted = shaping.fit(*states)
    assert shaping.inband_db(fitted, 2.98 * fitted["alpha"]) == pytest.approx(
        shaping.inband_db(loopmodel.DESIGN, 2.98 * 0.87), abs=1e-3)
    assert set(codes[-8:]) <= {63, 64, 65, 66}
