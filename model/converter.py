"""The converter: SAR quantizer, error-feedback loop, noise, trim and supply, one conversion at a time."""

import json
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import noise as sources
from . import spectrum, trim as search
from .loop import RATE, Filter, at_gain
from .quantizer import BITS, LSB, VREF, Sar

WARM_UP = 64  # conversions left out of every record
SWING = 2.4  # V, beyond any differential state of a 1.2 V circuit
RECORD = 2**14
CYCLES = 49  # 299.1 Hz in RECORD conversions
LEVEL_DB = -3.0  # dBFS


@dataclass(frozen=True)
class Noise:
    """RMS of each source at the node where it enters, differential volts."""

    dac: float = 0.0  # top plates, at the track release
    residue: float = 0.0  # integrator 1's input, Cs1's sampling
    amplifier: float = 0.0  # u1, frozen at the end of integrator 1 with Cs1's transfer
    second: float = 0.0  # u2, Cs2a, Cs2b and the amplifier in integrator 2
    hold: float = 0.0  # f, at the hold's release
    flicker: float = 0.0  # integrator 1's input, V/sqrt(Hz) at 1 Hz
    comparator: float = 0.0  # top plates, every decision


@dataclass(frozen=True)
class Supply:
    shift: float = 0.0  # top plates, V per V of VDDA
    gain: float = 0.0  # relative amplifier gain per V of VDDA


@dataclass(frozen=True)
class Converter:
    weights: tuple  # bit weights in LSB, MSB first
    beta: float  # top-plate attenuation
    loop: Filter
    g: float  # second pair against main pair
    ratios: tuple  # Ci1/Cs1 and Ci2/(Cs2a + Cs2b), for gain changes, None where none is modelled
    noise: Noise = field(default_factory=Noise)
    supply: Supply = field(default_factory=Supply)
    offset: float = 0.0  # comparator offset at the top plates, shaped by the loop like q


def trimmed(converter, trim, reference, code):
    """The converter with its amplifier at the trim code 'code', from a loop measured at 'reference'."""
    factor = trim.gains[code] / trim.gains[reference]
    return replace(converter, loop=at_gain(converter.loop, factor, converter.ratios))


def after_search(converter, trim, reference, rng):
    """The search of one power-on reset with compare noise, and the converter it leaves."""
    code = int(search.search(trim, rng)[0])
    return trimmed(converter, trim, reference, code), code


def sine(count, frequency, level_db=LEVEL_DB, phase=0.0, rate=RATE):
    amplitude = VREF * 10 ** (level_db / 20)
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / rate + phase)


def _coefficients(converter, supply):
    """Per-conversion filter coefficients where the supply moves the amplifier's gain."""
    if supply is None or converter.supply.gain == 0:
        loop = converter.loop
        return [np.full(1, value) for value in (loop.p1, loop.b1, loop.p2, loop.b2a, loop.b2b)], False
    factors = 1 + converter.supply.gain * np.asarray(supply, float)
    loops = {factor: at_gain(converter.loop, factor, converter.ratios) for factor in np.unique(factors)}
    columns = [np.array([getattr(loops[factor], name) for factor in factors]) for name in ("p1", "b1", "p2", "b2a", "b2b")]
    return columns, True


def run(converter, inputs, rng, supply=None, states=False):
    """Signed codes of a record of differential inputs (volts), with every noise source drawn from rng.

    supply, one value a conversion, is the VDDA deviation from the corner's own supply. It shifts the
    top plates, which both the comparator and Cs1 see, so its shift reaches the codes unshaped.
    """
    inputs = np.asarray(inputs, float)
    count = len(inputs)
    if supply is not None and len(supply) != count:
        raise ValueError("the supply needs one value a conversion")
    sar = Sar(converter.weights, converter.beta)
    noise = converter.noise

    # DRAWS
    dac = noise.dac * rng.standard_normal(count)
    decisions = noise.comparator * rng.standard_normal((count, BITS))
    residue = noise.residue * rng.standard_normal(count)
    if noise.flicker:
        residue = residue + sources.flicker(rng, count, noise.flicker, RATE)
    first = noise.amplifier * rng.standard_normal(count)
    second = noise.second * rng.standard_normal(count)
    hold = noise.hold * rng.standard_normal(count)
    shift = np.zeros(count)
    if supply is not None:
        shift = converter.supply.shift * np.asarray(supply, float)
    (p1, b1, p2, b2a, b2b), moving = _coefficients(converter, supply)
    alpha, g = converter.loop.alpha, converter.g

    # RECURSION
    codes = np.empty(count, dtype=int)
    trace = np.empty((count, 4))
    u1 = u2 = f = 0.0
    at = 0
    for n in range(count):
        if moving:
            at = n
        top = converter.beta * inputs[n] + dac[n] + shift[n]
        code, level = sar.convert(top + g * f + converter.offset, decisions[n])
        r = top - level
        u1 = p1[at] * u1 + b1[at] * (r + residue[n]) + first[n]
        u2 = p2[at] * u2 + b2a[at] * u1 + b2b[at] * r + second[n]
        f = alpha * u2 + hold[n]
        codes[n] = code - 2 ** (BITS - 1)
        trace[n] = r, u1, u2, f
    if not np.all(np.abs(trace) < SWING):
        raise ValueError("the loop diverged: a state left the supply's swing")
    return (codes, trace) if states else codes


def sndr_db(converter, rng, count=RECORD, cycles=CYCLES, level_db=LEVEL_DB):
    """SNDR of the codes for a coherent sine, the first WARM_UP conversions left out."""
    frequency = spectrum.coherent(cycles, count)
    codes = run(converter, sine(count + WARM_UP, frequency, level_db), rng)
    return spectrum.sndr_db(codes[WARM_UP:] * LSB, frequency)



# PARAMETER FILES
def save(path, converter, trim=None, **figures):
    """Write the converter's fields, the trim table and any other figures as JSON."""
    record = {"converter": asdict(converter), **figures}
    if trim is not None:
        record["trim"] = {"gains": list(trim.gains), "null": trim.null, "sigma": trim.sigma}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def _built(kind, values):
    names = {item.name for item in fields(kind)}
    if not isinstance(values, dict) or not set(values) <= names:
        raise ValueError(f"{kind.__name__} fields {values!r} are not {sorted(names)}")
    try:
        return kind(**values)
    except TypeError as error:
        raise ValueError(f"{kind.__name__}: {error}") from None


def _record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path} is not a parameter file: {error}") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path} is not a parameter file")
    return record


def load(path):
    """The Converter of a parameter file written by save()."""
    values = _record(path).get("converter")
    if not isinstance(values, dict):
        raise ValueError(f"{path} holds no converter")
    parts = {"loop": Filter, "noise": Noise, "supply": Supply}
    values = {**values, **{name: _built(kind, values.get(name, {})) for name, kind in parts.items()}}
    values["weights"] = tuple(values.get("weights") or ())
    if values.get("ratios") is not None:
        values["ratios"] = tuple(values["ratios"])
    built = _built(Converter, values)
    Sar(built.weights, built.beta)
    numbers = [built.beta, built.g, built.offset, *asdict(built.loop).values(), *asdict(built.noise).values()]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in numbers):
        raise ValueError(f"{path} holds a converter field that is not a finite number")
    return built


def load_trim(path):
    """The trim table of a parameter file, or None where it has none."""
    table = _record(path).get("trim")
    if table is None:
        return None
    if not isinstance(table, dict):
        raise ValueError(f"{path}: the trim table is garbled")
    return _built(search.Trim, {**table, "gains": tuple(table.get("gains", ()))})
