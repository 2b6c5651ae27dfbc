"""Decision pattern and output excursion over the first cycles of a conversion."""

import sys

import numpy as np

from measure import wrdata
from measure.signal import falling_edges, logic_level
from measure.wrdata import MeasureError

CYCLES = 16


def decisions(record, supply, cycles=CYCLES):
    """D at each falling clock edge after RST is released, as the controller samples it."""
    time = record["time"]
    releases = falling_edges(time, record["v(xdut.rst)"], supply / 2)
    if len(releases) == 0:
        raise MeasureError("RST is never released")
    samples = falling_edges(time, record["v(clk)"], supply / 2)
    samples = samples[samples > releases[0]][:cycles]
    if len(samples) < cycles:
        raise MeasureError(f"only {len(samples)} of {cycles} cycles after RST is released")
    levels = [logic_level(np.interp(t, time, record["v(xdut.d)"]), supply) for t in samples]
    return levels, releases[0], samples[-1]


def figures(record, supply, vcm):
    levels, start, end = decisions(record, supply)
    mask = (record["time"] >= start) & (record["time"] <= end)
    excursion = np.max(np.abs(record["v(xdut.out)"][mask] - vcm))
    return {"ones16": sum(levels), "swing16_mv": 1e3 * float(excursion)}


def main():
    try:
        record = wrdata.read(wrdata.run_dir() / "loop.txt", ["v(xdut.out)", "v(clk)", "v(xdut.d)", "v(xdut.rst)"])
        values = figures(record, wrdata.corner_value("DVDD"), wrdata.corner_value("VCM"))
        for name, value in values.items():
            print(wrdata.figure(name, value))
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
