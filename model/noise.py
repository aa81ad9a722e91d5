import numpy as np

from model.buffer import ModelError, input_gain

BAND = (1e3, 20e6)


def filter_gain(frequency, rf, cf):
    """VF over VBG."""
    return 1 / (1 + 2j * np.pi * np.asarray(frequency) * rf * cf)


def vref_density(frequency, core, filter_noise, buffer_noise, rf, cf, buffer):
    """Noise density at VREF in V/sqrt(Hz) from the three blocks' own densities.

    core is VBG's density, filter_noise VF's with VBG held, and buffer_noise VREF's with VF held.
    The core's noise passes the filter and the buffer, the filter's own the buffer only.
    """
    through_buffer = np.abs(input_gain(buffer, frequency)) ** 2
    through_filter = np.abs(filter_gain(frequency, rf, cf)) ** 2
    power = through_buffer * (through_filter * core**2 + filter_noise**2) + buffer_noise**2
    return np.sqrt(power)


def integrated(frequency, density, band=BAND):
    """RMS noise over the band, from a density sampled across it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("the noise density needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise ModelError("the noise density holds a value that is not a finite density")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise frequencies must rise")
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ModelError(f"the noise density does not cover {low:g} to {high:g} Hz")

    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(edges, frequency, density**2)
    return np.sqrt(np.trapezoid(power, edges))
