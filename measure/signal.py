"""Edges and logic levels of sampled waveforms."""

import numpy as np

from measure.wrdata import MeasureError


def rising_edges(time, signal, threshold):
    """Times at which `signal` crosses `threshold` upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    """Times at which `signal` crosses `threshold` downwards, interpolated."""
    return rising_edges(time, -np.asarray(signal), -threshold)


def logic_level(value, supply):
    """0 or 1 for a settled logic voltage; anything between 20 % and 80 % is an error."""
    if value < 0.2 * supply:
        return 0
    if value > 0.8 * supply:
        return 1
    raise MeasureError(f"logic level {value:.3f} V is neither 0 nor 1 at {supply} V")
