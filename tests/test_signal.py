import numpy as np
import pytest

from measure.signal import counts_between, crossings, falling_edges, rising_edges, stray_edges
from measure.wrdata import MeasureError


def ramp_pulse():
    # 0 V to 1 V from 1 to 2 s, back to 0 V from 5 to 6 s
    time = np.array([0.0, 1.0, 2.0, 5.0, 6.0, 8.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    return time, signal


def test_edges_interpolated_in_both_directions():
    time, signal = ramp_pulse()
    assert rising_edges(time, signal, 0.25) == pytest.approx([1.25])
    assert falling_edges(time, signal, 0.25) == pytest.approx([5.75])
    assert crossings(time, signal, 0.25) == pytest.approx([1.25, 5.75])


def test_crossings_of_a_sine_are_counted_and_ordered():
    time = np.linspace(0, 1, 10001)
    signal = np.sin(2 * np.pi * 5 * time + 0.1)
    found = crossings(time, signal, 0.0)
    assert len(found) == 10
    assert np.all(np.diff(found) > 0)


def test_runt_below_the_threshold_is_not_a_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.4, 0.0, 0.0])
    assert len(crossings(time, signal, 0.5)) == 0
    assert len(crossings(time, signal, 0.3)) == 2


def test_counts_between_bounds():
    events = [0.5, 1.5, 1.6, 3.9, 4.0]
    assert list(counts_between(events, [0, 1, 2, 3, 4])) == [1, 2, 0, 1]


def test_counts_between_unsorted_events():
    assert list(counts_between([3.5, 0.2, 1.1], [0, 1, 2, 4])) == [1, 1, 1]


def test_counts_between_bad_bounds_fail():
    with pytest.raises(MeasureError):
        counts_between([1.0], [0.0])
    with pytest.raises(MeasureError):
        counts_between([1.0], [0.0, 2.0, 1.0])


def test_each_strobe_claims_one_edge():
    strobes = [10.0, 20.0, 30.0]
    assert stray_edges([10.5, 20.2], strobes, 1.0) == 0
    assert stray_edges([10.5, 10.8], strobes, 1.0) == 1
    assert stray_edges([10.5, 12.0, 25.0, 9.0], strobes, 1.0) == 3
    assert stray_edges([], strobes, 1.0) == 0


def test_edge_before_every_strobe_is_stray():
    assert stray_edges([5.0], [10.0], 1.0) == 1


def test_strobes_inside_one_window_fail():
    with pytest.raises(MeasureError):
        stray_edges([1.0], [1.0, 1.5], 1.0)


def test_window_must_be_positive():
    with pytest.raises(MeasureError):
        stray_edges([1.0], [1.0], 0.0)
