"""SNDR and noise floor of a record in the signal band."""

import numpy as np

from .loop import BAND, RATE

LEAST_CONVERSIONS = 1024
ON_BIN = 1e-6  # cycles of the record by which a coherent tone may miss its bin


def coherent(cycles, count, rate=RATE):
    """Frequency of a tone with a whole number of cycles in the record. An odd number of cycles in a
    power-of-two record visits every phase, so the quantization error does not repeat."""
    return cycles * rate / count


def power_spectrum(values):
    """One-sided spectrum of a record with no window, for a coherent tone. A window's sidelobes would
    spread the tone over the band (92 dB down for a 4-term Blackman-Harris), which the shaped floor
    lies below."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < LEAST_CONVERSIONS:
        raise ValueError(f"a record needs at least {LEAST_CONVERSIONS} conversions")
    if not np.all(np.isfinite(values)):
        raise ValueError("a record holds a value that is not finite")
    return np.abs(np.fft.rfft(values - values.mean())) ** 2


def sndr_db(values, frequency, band=BAND, rate=RATE):
    """Signal against noise and distortion in every bin from the first to band, DC left out."""
    spectrum = power_spectrum(values)
    count = len(values)
    last = int(np.floor(band * count / rate))
    cycles = frequency * count / rate
    tone = int(round(cycles))
    if abs(cycles - tone) > ON_BIN:
        raise ValueError(f"{frequency} Hz is not coherent with {count} conversions")
    if not 0 < tone <= last:
        raise ValueError(f"a tone at {frequency} Hz lies outside the band")
    floor = spectrum[1:last + 1].sum() - spectrum[tone]
    if not floor > 0:
        raise ValueError("the record has no noise in band, so its SNDR is unbounded")
    return float(10 * np.log10(spectrum[tone] / floor))


def inband_density(values, edges, rate=RATE):
    """Mean power in each band between successive edges (Hz)."""
    spectrum = power_spectrum(values)
    frequency = np.fft.rfftfreq(len(values), 1 / rate)
    found = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if not inside.any():
            raise ValueError(f"no bin between {low} and {high} Hz")
        found.append(spectrum[inside].mean())
    return np.array(found)


def slope_db_per_decade(values, low, high, points=8, rate=RATE):
    """Slope of the floor between low and high, from a straight line through log-spaced band means."""
    edges = np.geomspace(low, high, points + 1)
    centres = np.sqrt(edges[:-1] * edges[1:])
    level = 10 * np.log10(inband_density(values, edges, rate))
    return float(np.polyfit(np.log10(centres), level, 1)[0])


def worst(values):
    """(index, value) of the lowest of a set of figures, such as the SNDR of each mismatch draw."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the worst needs finite figures")
    index = int(np.argmin(values))
    return index, float(values[index])
