"""Sampled and flicker noise of the converter's blocks."""

import numpy as np

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def ktc(capacitance, celsius, samples=1):
    """RMS differential noise of a pair of caps, each 'capacitance', sampled 'samples' times."""
    if not capacitance > 0:
        raise ValueError(f"a sampling cap of {capacitance} F has no kT/C")
    return float(np.sqrt(samples * 2 * BOLTZMANN * kelvin(celsius) / capacitance))


def flicker(rng, count, density_1hz, rate):
    """A 1/f sequence whose one-sided density is density_1hz**2/f (V^2/Hz), at one value a conversion."""
    white = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = density_1hz * np.sqrt(rate / 2 / frequency[1:])
    return np.fft.irfft(white * shape, count)

