"""Bias current of a bench that starts from an operating point, against the started bias."""

import sys

from measure import wrdata
from measure.wrdata import MeasureError

# Reference current of the started bias at each corner (startup.ibias_ua: the kicked bias,
# one N unit with its cascode), from the startup bench on the schematic.
STARTED_UA = {"tt": 5.01, "ss_cold": 3.51, "ss_hot": 5.13, "ff_hot": 7.50}


def printed_current(text):
    """The one ibias_ua that a deck printed, in uA."""
    return wrdata.printed_once(text, "ibias_ua")


def ratio(text, corner):
    if corner not in STARTED_UA:
        raise MeasureError(f"no started bias current for corner {corner}")
    return printed_current(text) / STARTED_UA[corner]


def main():
    try:
        log = wrdata.run_dir() / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        corner = wrdata.corner_name()
        print(wrdata.figure("ibias_ratio", ratio(log.read_text(), corner)))
    except MeasureError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
