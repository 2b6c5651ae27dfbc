"""Decision pattern, output excursion and clock integrity over the first cycles of a conversion."""

import sys

import numpy as np

from measure import wrdata
from measure.signal import (counts_between, crossings, falling_edges, logic_level, rising_edges,
                            stray_edges)
from measure.wrdata import MeasureError

CYCLES = 16

# A D edge belongs to a strobe when it follows the strobe's rising edge within this time. The comparator
# decides a 1 mV input within 20 ns at ss_cold, and the hold gate and the output drivers add a few ns.
DECISION_WINDOW = 25e-9

VECTORS = ["v(xdut.out)", "v(clk)", "v(xdut.d)", "v(xdut.rst)", "v(xdut.ch)", "v(xdut.chb)", "v(xdut.stb)"]


def cycle_bounds(record, dvdd, cycles=CYCLES):
    """CLK edges that frame the cycles after RST is released.

    Returns the release, cycles + 1 rising edges (the first is the one that released RST) and cycles + 1
    falling edges after the first of them. Cycle i runs from rise i to rise i + 1, and its P2, whose decision
    the next strobe takes, from fall i to fall i + 1.
    """
    time = record["time"]
    releases = falling_edges(time, record["v(xdut.rst)"], dvdd / 2)
    if len(releases) == 0:
        raise MeasureError("RST is never released")
    release = releases[0]
    rises = rising_edges(time, record["v(clk)"], dvdd / 2)
    before = rises[rises <= release]
    if len(before) == 0:
        raise MeasureError("no CLK rise before RST is released")
    starts = np.concatenate([before[-1:], rises[rises > release]])[:cycles + 1]
    falls = falling_edges(time, record["v(clk)"], dvdd / 2)
    halves = falls[falls > starts[0]][:cycles + 1]
    if len(starts) < cycles + 1 or len(halves) < cycles + 1:
        raise MeasureError(f"fewer than {cycles} whole cycles after RST is released")
    return release, starts, halves


def decisions(record, dvdd, avdd, cycles=CYCLES):
    """D at each falling clock edge after RST is released, as the controller samples it."""
    _, _, halves = cycle_bounds(record, dvdd, cycles)
    samples = halves[:cycles]
    return [logic_level(np.interp(t, record["time"], record["v(xdut.d)"]), avdd) for t in samples]


def chopper(record, dvdd, avdd, cycles=CYCLES):
    """CH edges over the cycles, and the cycles in which CH kept the level of the cycle before."""
    time = record["time"]
    _, starts, _ = cycle_bounds(record, dvdd, cycles)
    edges = crossings(time, record["v(xdut.ch)"], avdd / 2)
    total = int(np.sum(counts_between(edges, starts)))
    levels = [logic_level(np.interp(t, time, record["v(xdut.ch)"]), avdd) for t in starts]
    stuck = sum(1 for before, after in zip(levels[:-1], levels[1:]) if before == after)
    return total, stuck


def strobes(record, dvdd, avdd, cycles=CYCLES):
    """Fewest and most STB rising edges that follow any one P2 of the cycles."""
    _, _, halves = cycle_bounds(record, dvdd, cycles)
    rises = rising_edges(record["time"], record["v(xdut.stb)"], avdd / 2)
    per_cycle = counts_between(rises, halves)
    return int(np.min(per_cycle)), int(np.max(per_cycle))


def stray_decisions(record, dvdd, avdd, cycles=CYCLES):
    """D edges from the release of RST to the end of the last P2's strobe window that no strobe explains."""
    time = record["time"]
    release, _, halves = cycle_bounds(record, dvdd, cycles)
    rises = rising_edges(time, record["v(xdut.stb)"], avdd / 2)
    rises = rises[(rises >= release) & (rises < halves[-1])]
    edges = crossings(time, record["v(xdut.d)"], avdd / 2)
    edges = edges[(edges >= release) & (edges < halves[-1])]
    return stray_edges(edges, rises, DECISION_WINDOW)


def figures(record, dvdd, avdd, vcm):
    levels = decisions(record, dvdd, avdd)
    release, _, halves = cycle_bounds(record, dvdd)
    mask = (record["time"] >= release) & (record["time"] <= halves[CYCLES - 1])
    excursion = np.max(np.abs(record["v(xdut.out)"][mask] - vcm))
    edges, stuck = chopper(record, dvdd, avdd)
    fewest, most = strobes(record, dvdd, avdd)
    return {
        "ones16": sum(levels),
        "swing16_mv": 1e3 * float(excursion),
        "ch_edges16": edges,
        "ch_stuck16": stuck,
        "stb_min16": fewest,
        "stb_max16": most,
        "d_stray16": stray_decisions(record, dvdd, avdd),
    }


def main():
    try:
        record = wrdata.read(wrdata.run_dir() / "loop.txt", VECTORS)
        values = figures(record, wrdata.corner_value("DVDD"), wrdata.corner_value("VDD"),
                         wrdata.corner_value("VCM"))
        for name, value in values.items():
            print(wrdata.figure(name, value))
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
