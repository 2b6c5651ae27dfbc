"""Residual offset of the integrator with the loop converting at dC = 0, from the drift of OUT over equal ones and zeros."""

import sys

import numpy as np

from measure import wrdata
from measure.loop import DECISION_WINDOW
from measure.signal import counts_between, crossings, logic_level, rising_edges, stray_edges
from measure.wrdata import MeasureError

STARTS = ("up", "down")         # the known charge lifted or lowered OUT
CALIBRATION_CYCLE = 1           # first sample after the P2 that took the known charge
SPAN_START = 4                  # cycles after the first P2 out of reset
SPAN_CYCLES = 16
SAMPLE_LEAD = 30e-9             # OUT, D and CH read this long before each P2 rises

VECTORS = ["v(out)", "v(d)", "v(stb)", "v(ch)", "v(p2)", "v(rst)", "v(clk)"]
LOGGED = ("cinput_pf", "qkick_pc")


def sample_times(record, supply, dvdd, cycles):
    """One time per cycle from the release of RST on, late in P1, when OUT holds what the P2s before it left.

    Sample k precedes the P2 of cycle k, whose packet D and CH read at the same time steer. Cycle 0 has the
    first P2 after the release.
    """
    time = record["time"]
    releases = rising_edges(time, -record["v(rst)"], -dvdd / 2)
    if len(releases) == 0:
        raise MeasureError("RST is never released")
    starts = rising_edges(time, record["v(p2)"], supply / 2)
    starts = starts[starts > releases[0]]
    if len(starts) < cycles:
        raise MeasureError(f"{len(starts)} P2 edges after RST is released, {cycles} needed")
    return starts[:cycles] - SAMPLE_LEAD


def at(record, name, times):
    return np.interp(times, record["time"], record[name])


def span_checks(record, supply, bounds):
    """One strobe, one CH edge and no stray D edge in each interval between `bounds`."""
    time = record["time"]
    strobes = rising_edges(time, record["v(stb)"], supply / 2)
    per_cycle = counts_between(strobes, bounds)
    if np.any(per_cycle != 1):
        raise MeasureError(f"strobes per cycle over the span: {per_cycle.tolist()}, not one each")
    chops = counts_between(crossings(time, record["v(ch)"], supply / 2), bounds)
    if np.any(chops != 1):
        raise MeasureError(f"CH edges per cycle over the span: {chops.tolist()}, not one each")
    inside = strobes[(strobes >= bounds[0]) & (strobes < bounds[-1])]
    edges = crossings(time, record["v(d)"], supply / 2)
    edges = edges[(edges >= bounds[0]) & (edges < bounds[-1])]
    stray = stray_edges(edges, inside, DECISION_WINDOW)
    if stray:
        raise MeasureError(f"{stray} D edges over the span that no strobe explains")


def start_figures(record, supply, dvdd, vcm):
    """Drift of OUT over the span, its decisions and where it starts.

    The strobe that decides the packet of cycle k comes between samples k - 1 and k.
    """
    times = sample_times(record, supply, dvdd, SPAN_START + SPAN_CYCLES + 1)
    span_checks(record, supply, times[SPAN_START - 1:SPAN_START + SPAN_CYCLES])
    packets = times[SPAN_START:SPAN_START + SPAN_CYCLES]
    decisions = [logic_level(value, supply) for value in at(record, "v(d)", packets)]
    chopper = [logic_level(value, supply) for value in at(record, "v(ch)", packets)]
    ones = sum(decisions)
    out = at(record, "v(out)", times[[SPAN_START, SPAN_START + SPAN_CYCLES]])
    return {
        "ones": ones,
        "zeros": len(decisions) - ones,
        "ones_ch1": sum(d for d, c in zip(decisions, chopper) if c == 1),
        "start_mv": 1e3 * (out[0] - vcm),
        "drift": (out[1] - out[0]) / SPAN_CYCLES,
        "calibration_out": float(at(record, "v(out)", times[CALIBRATION_CYCLE])),
    }


def figures(records, supply, dvdd, vcm, cinput_pf, qkick_pc):
    """Offset per start and their mean; `records` maps each of STARTS to its record."""
    if cinput_pf <= 0 or qkick_pc <= 0:
        raise MeasureError("the input capacitance and the known charge must be positive")
    starts = {name: start_figures(records[name], supply, dvdd, vcm) for name in STARTS}

    # The two runs are one until the known charge, which is -qkick in the run that lifts OUT.
    separation = starts["up"]["calibration_out"] - starts["down"]["calibration_out"]
    volts_per_coulomb = separation / (-2e-12 * qkick_pc)
    if volts_per_coulomb >= 0:
        raise MeasureError(f"the known charge moved OUT the wrong way ({1e3 * separation:.2f} mV apart)")

    for name, start in starts.items():
        if start["ones"] != start["zeros"]:
            raise MeasureError(f"{name} start: {start['ones']} ones and {start['zeros']} zeros over the span")
    if np.sign(starts["up"]["start_mv"]) == np.sign(starts["down"]["start_mv"]):
        raise MeasureError("both starts on the same side of VCM")

    values = {}
    offsets = []
    for name, start in starts.items():
        charge = start["drift"] / volts_per_coulomb
        offset = -1e6 * charge / (1e-12 * cinput_pf)
        offsets.append(offset)
        values[f"offset_{name}_uv"] = offset
        values[f"drift_{name}_uv"] = 1e6 * start["drift"]
        values[f"charge_{name}_fc"] = 1e15 * charge
        values[f"ones_{name}"] = start["ones"]
        values[f"zeros_{name}"] = start["zeros"]
        values[f"ones_ch1_{name}"] = start["ones_ch1"]
        values[f"start_{name}_mv"] = start["start_mv"]
    values["offset_uv"] = float(np.mean(offsets))
    values["drift_uv"] = float(np.mean([values[f"drift_{name}_uv"] for name in STARTS]))
    values["cf_pf"] = -1e12 / volts_per_coulomb
    return values


def logged(text):
    """The values that the deck echoed, each exactly once."""
    return {name: wrdata.printed_once(text, name) for name in LOGGED}


def main():
    try:
        folder = wrdata.run_dir()
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        deck = logged(log.read_text())
        records = {name: wrdata.read(folder / f"offset_loop_{name}.txt", VECTORS) for name in STARTS}
        values = figures(records, wrdata.corner_value("VDD"), wrdata.corner_value("DVDD"), wrdata.corner_value("VCM"),
                         deck["cinput_pf"], deck["qkick_pc"])
        for name, value in values.items():
            print(wrdata.figure(name, value))
    except MeasureError as error:
        print(f"offset_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
