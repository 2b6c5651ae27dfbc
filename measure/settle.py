"""Settling time of the integrator output to 0.1 % of a full-scale packet, both signs and chopper states."""

import sys

import numpy as np

from measure import bias, wrdata
from measure.signal import falling_edges, logic_level, rising_edges
from measure.wrdata import MeasureError

BAND = 1e-3
PACKETS = ("pos", "neg")
LEADS = ("1", "2")              # cycles between reset and the packet
FINAL_BEFORE_EDGE = 50e-9     # final value taken this long before P2E falls
LINEAR_LIMIT = 0.11           # V; tail current over gm of the input pair at tt


def settle_time(time, out, start, end, band=BAND):
    """Seconds from `start` until `out` stays within `band` of its step, the final value read at `end`."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the settling window is not inside the record")
    initial = np.interp(start, time, out)
    final = np.interp(end, time, out)
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasureError(f"step of {step * 1e3:.3f} mV is too small to measure")
    mask = (time >= start) & (time <= end)
    window = time[mask]
    error = np.abs(out[mask] - final) - band * abs(step)
    outside = error > 0
    if not outside.any():
        return 0.0, step
    last = np.nonzero(outside)[0][-1]

    # band crossing between the last point outside and the next one
    # The solver's steps reach 5 ns in the tail, so the raw point alone reads up to a step early.
    if last + 1 == len(window):
        return float(window[last] - start), step
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = window[last] + fraction * (window[last + 1] - window[last])
    return float(crossing - start), step


def time_beyond(time, signal, level, start, end, limit):
    """Seconds within [start, end] for which |signal - level| exceeds `limit`."""
    mask = (time >= start) & (time <= end)
    beyond = (np.abs(signal[mask] - level) > limit).astype(float)
    return float(np.trapezoid(beyond, time[mask]))


def figures(record, supply, vcm, linear_limit):
    """Settling of the last P2 in the record, which is the stretched one that carries the packet."""
    time = record["time"]
    releases = falling_edges(time, record["v(rst)"], supply / 2)
    if len(releases) == 0:
        raise MeasureError("RST is never released")
    starts = rising_edges(time, record["v(p2)"], supply / 2)
    starts = starts[starts > releases[0]]
    if len(starts) == 0:
        raise MeasureError("P2 never rises after RST is released")
    start = starts[-1]
    ends = falling_edges(time, record["v(p2e)"], supply / 2)
    ends = ends[ends > start]
    if len(ends) == 0:
        raise MeasureError("P2E never falls after the last P2 rises")
    end = ends[0] - FINAL_BEFORE_EDGE
    settle, step = settle_time(time, record["v(out)"], start, end)
    values = {
        "settle_ns": settle * 1e9,
        "step_mv": step * 1e3,
        "sum_nonlinear_ns": time_beyond(time, record["v(sum)"], vcm, start, end, linear_limit) * 1e9,
    }
    if "v(ch)" in record:
        values["chop"] = logic_level(float(np.interp(start, time, record["v(ch)"])), supply)
    return values


def packet_figures(records, supply, vcm, linear_limit):
    """Worst settling over {(packet, lead): record}; each packet must meet both chopper states."""
    values = {}
    for packet in PACKETS:
        states = set()
        for lead in LEADS:
            case = figures(records[(packet, lead)], supply, vcm, linear_limit)
            if "chop" not in case:
                raise MeasureError(f"the {packet} packet record has no CH")
            if (packet == "pos") != (case["step_mv"] < 0):
                raise MeasureError(f"the {packet} packet stepped OUT by {case['step_mv']:.1f} mV, the wrong way")
            states.add(case["chop"])
            values[f"settle_{packet}_ch{case['chop']}_ns"] = case["settle_ns"]
            values[f"step_{packet}_ch{case['chop']}_mv"] = case["step_mv"]
        if states != {0, 1}:
            raise MeasureError(f"both {packet} packets saw CH = {states.pop()}")
    values["settle_ns"] = max(value for name, value in values.items() if name.startswith("settle_"))
    return values


def main():
    try:
        folder = wrdata.run_dir()
        names = ["v(out)", "v(sum)", "v(p2)", "v(p2e)", "v(rst)", "v(ch)"]
        records = {(packet, lead): wrdata.read(folder / f"settle_{packet}_{lead}.txt", names)
                   for packet in PACKETS for lead in LEADS}
        supply = wrdata.corner_value("VDD")
        vcm = wrdata.corner_value("VCM")
        for name, value in packet_figures(records, supply, vcm, LINEAR_LIMIT).items():
            print(wrdata.figure(name, value))
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        # The started bias is known at the sign-off corners only; a crossed corner keeps the
        # deck's own ibias_ua and has no ratio.
        corner = wrdata.corner_name()
        if corner in bias.STARTED_UA:
            print(wrdata.figure("ibias_ratio", bias.ratio(log.read_text(), corner)))
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
