"""Figures of the offset bench besides the offset itself: its bias current and the chopper's rate."""

import sys

import numpy as np

from measure import bias, wrdata
from measure.signal import falling_edges, rising_edges
from measure.wrdata import MeasureError

RECORD_NAMES = ["v(ch)", "v(p2)", "v(rst)"]


def chopper_rate(record, supply):
    """CH toggles a cycle, read at the middle of every P2 after RST is released."""
    time = record["time"]
    releases = falling_edges(time, record["v(rst)"], supply / 2)
    if len(releases) == 0:
        raise MeasureError("offset record: RST is never released")
    rises = rising_edges(time, record["v(p2)"], supply / 2)
    falls = falling_edges(time, record["v(p2)"], supply / 2)
    middles = [(rise + falls[falls > rise][0]) / 2 for rise in rises if rise > releases[0] and (falls > rise).any()]
    if len(middles) < 3:
        raise MeasureError(f"offset record: {len(middles)} whole P2 phases after reset, too few for the chopper")
    levels = np.interp(middles, time, record["v(ch)"]) > supply / 2
    return float(np.mean(levels[1:] != levels[:-1]))


def main():
    try:
        folder = wrdata.run_dir()
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        print(wrdata.figure("ibias_ratio", bias.ratio(log.read_text(), wrdata.corner_name())))
        record = wrdata.read(folder / "offset_chop.txt", RECORD_NAMES)
        print(wrdata.figure("chopper_rate", chopper_rate(record, wrdata.corner_value("VDD"))))
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
