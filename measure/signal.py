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


def crossings(time, signal, threshold):
    """Times at which `signal` crosses `threshold` in either direction, in order."""
    both = np.concatenate([rising_edges(time, signal, threshold), falling_edges(time, signal, threshold)])
    return np.sort(both)


def counts_between(events, bounds):
    """Number of `events` in each interval [bounds[i], bounds[i + 1])."""
    bounds = np.asarray(bounds, dtype=float)
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("interval bounds must be at least two increasing times")
    positions = np.searchsorted(np.sort(np.asarray(events, dtype=float)), bounds, side="left")
    return np.diff(positions)


def stray_edges(edges, strobes, window):
    """Edges that no strobe accounts for.

    Each strobe may be followed by one edge within `window` seconds. Every edge outside those windows, and every
    edge after the first inside one, is stray.
    """
    strobes = np.sort(np.asarray(strobes, dtype=float))
    if window <= 0:
        raise MeasureError("the decision window must be positive")
    if len(strobes) > 1 and np.min(np.diff(strobes)) <= window:
        raise MeasureError("strobes closer together than the decision window")
    edges = np.sort(np.asarray(edges, dtype=float))
    stray = 0
    claimed = np.zeros(len(strobes), dtype=bool)
    for edge in edges:
        index = np.searchsorted(strobes, edge, side="right") - 1
        if index >= 0 and edge - strobes[index] <= window and not claimed[index]:
            claimed[index] = True
        else:
            stray += 1
    return stray
