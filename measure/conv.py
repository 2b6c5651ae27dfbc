"""Figures of a whole-converter conversion: count, swing, extremes and AVDD current."""

import sys

import numpy as np

from measure import wrdata
from measure.loop import DECISION_WINDOW
from measure.signal import crossings, falling_edges, logic_level, rising_edges, stray_edges
from measure.wrdata import MeasureError

BITS = 17


def conversion_window(logic, supply):
    """From the first release of RST to the first EOC after it."""
    time = logic["time"]
    releases = falling_edges(time, logic["v(xdut.rst)"], supply / 2)
    if len(releases) == 0:
        raise MeasureError("RST is never released")
    start = releases[0]
    ends = rising_edges(time, logic["v(eoc)"], supply / 2)
    ends = ends[ends > start]
    if len(ends) == 0:
        raise MeasureError("no EOC after RST is released")
    return start, ends[0]


def count_at_eoc(logic, supply):
    """DOUT read in the middle of the first EOC pulse."""
    time = logic["time"]
    eoc = logic["v(eoc)"]
    start, rise = conversion_window(logic, supply)
    falls = falling_edges(time, eoc, supply / 2)
    falls = falls[falls > rise]
    if len(falls) == 0:
        raise MeasureError("EOC never falls, so its pulse has no middle")
    middle = 0.5 * (rise + falls[0])
    count = 0
    for bit in range(BITS):
        value = np.interp(middle, time, logic[f"v(dout{bit})"])
        count += logic_level(value, supply) << bit
    return count


def window_mask(time, start, end):
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("the conversion window holds fewer than two samples")
    return mask


def swing_mv(analog, start, end, vcm):
    """Peak |OUT - VCM| over the conversion, in mV."""
    mask = window_mask(analog["time"], start, end)
    return 1e3 * float(np.max(np.abs(analog["v(xdut.out)"][mask] - vcm)))


def average_current_ua(analog, start, end, name):
    """Time average of the current drawn from the source `name` over the conversion, in uA."""
    time = analog["time"]
    mask = window_mask(time, start, end)
    drawn = -analog[name][mask]
    return 1e6 * float(np.trapezoid(drawn, time[mask]) / (time[mask][-1] - time[mask][0]))


def sensor_drive_ua(analog, start, end):
    """Current that VDRVH puts into the sensor pins over the conversion, in uA.

    A driver charges its pin from VDRVH and discharges it into VDRVL, so the pin current's positive
    part is the sensor's share of VDRVH.
    """
    time = analog["time"]
    mask = window_mask(time, start, end)
    into_pins = sum(np.maximum(analog[name][mask], 0.0) for name in ("i(vsense1)", "i(vsense2)"))
    return 1e6 * float(np.trapezoid(into_pins, time[mask]) / (time[mask][-1] - time[mask][0]))


def stray_decisions(analog, start, end, avdd):
    """D edges over the conversion that no strobe explains."""
    time = analog["time"]
    strobes = rising_edges(time, analog["v(xdut.stb)"], avdd / 2)
    strobes = strobes[(strobes >= start) & (strobes < end)]
    if len(strobes) == 0:
        raise MeasureError("no strobe during the conversion")
    edges = crossings(time, analog["v(xdut.d)"], avdd / 2)
    edges = edges[(edges >= start) & (edges < end)]
    return stray_edges(edges, strobes, DECISION_WINDOW)


def strobe_times(analog, start, end, avdd):
    """STB rising edges over the conversion, and the cycle period as their median spacing."""
    strobes = rising_edges(analog["time"], analog["v(xdut.stb)"], avdd / 2)
    strobes = strobes[(strobes >= start) & (strobes < end)]
    if len(strobes) < 3:
        raise MeasureError("fewer than three strobes during the conversion")
    return strobes, float(np.median(np.diff(strobes)))


def interval_faults(events, period):
    """How far a train of once-a-cycle events is from one event per cycle.

    Each interval between two events counts the cycles by which it differs from one period: a missed
    event leaves a two-period interval (1), and an extra or runt edge leaves a short one (1 each).
    """
    if len(events) < 2:
        return 1
    cycles = np.rint(np.diff(np.sort(events)) / period)
    return int(np.sum(np.abs(cycles - 1)))


def strobe_faults(analog, start, end, avdd):
    """Strobes missed or added over the conversion, against one strobe a cycle."""
    strobes, period = strobe_times(analog, start, end, avdd)
    return interval_faults(strobes, period)


def chopper_faults(analog, start, end, avdd):
    """CH toggles missed, doubled or runt over the conversion, against one CH edge a cycle."""
    _, period = strobe_times(analog, start, end, avdd)
    edges = crossings(analog["time"], analog["v(xdut.ch)"], avdd / 2)
    edges = edges[(edges >= start) & (edges < end)]
    return interval_faults(edges, period)


def figures(analog, logic, supply, vcm, avdd=None):
    start, end = conversion_window(logic, supply)
    mask = window_mask(analog["time"], start, end)
    out = analog["v(xdut.out)"][mask]
    summing = analog["v(xdut.sum)"][mask]
    values = {
        "count": count_at_eoc(logic, supply),
        "swing_mv": swing_mv(analog, start, end, vcm),
        "out_min_v": float(out.min()),
        "out_max_v": float(out.max()),
        "sum_min_v": float(summing.min()),
        "sum_max_v": float(summing.max()),
        "iavdd_only_ua": average_current_ua(analog, start, end, "i(vavdd)"),
        "ivdrvh_ua": average_current_ua(analog, start, end, "i(vdrvh)"),
    }
    if avdd is not None:
        values["d_stray"] = stray_decisions(analog, start, end, avdd)
        values["stb_faults"] = strobe_faults(analog, start, end, avdd)
        values["ch_faults"] = chopper_faults(analog, start, end, avdd)
    # The array drive comes through VDRVH, so the converting current counts all of it with AVDD,
    # the sensor's own drive included, which makes the figure stricter than the analog supply alone.
    values["iavdd_ua"] = values["iavdd_only_ua"] + values["ivdrvh_ua"]
    values["isensor_ua"] = sensor_drive_ua(analog, start, end)
    values["iavdd_arrays_ua"] = values["iavdd_ua"] - values["isensor_ua"]
    return values


def main():
    folder = wrdata.run_dir()
    try:
        analog = wrdata.read(folder / "conv_analog.txt", ["v(xdut.out)", "v(xdut.sum)", "i(vavdd)", "i(vdrvh)",
                                                          "i(vsense1)", "i(vsense2)", "v(xdut.d)", "v(xdut.stb)", "v(xdut.ch)"])
        names = ["v(eoc)", "v(xdut.rst)"] + [f"v(dout{bit})" for bit in range(BITS)]
        logic = wrdata.read(folder / "conv_logic.txt", names)
        values = figures(analog, logic, wrdata.corner_value("DVDD"), wrdata.corner_value("VCM"),
                         wrdata.corner_value("VDD"))
        for name, value in values.items():
            print(wrdata.figure(name, value))
    except MeasureError as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
