import sys

import numpy as np

from measure import wrdata
from measure.startup import PROBES, RAMPS, STARTED_BAND, STARTED_MIN, start_time, worst
from measure.wrdata import MeasureError


def measure(folder):
    reference = wrdata.read(folder / "bias_start_ref.txt", PROBES)
    started = {probe: abs(reference[probe][-1]) for probe in PROBES}
    if min(started.values()) < STARTED_MIN:
        raise MeasureError("the kicked reference run did not start the bias")
    ramps = {}
    for ramp in RAMPS:
        run = wrdata.read(folder / f"bias_start_{ramp}.txt", ("avdd",) + PROBES)
        time = run[next(iter(run))]
        ramps[ramp] = worst([
            start_time(time, run["avdd"], np.abs(run[probe]), started[probe])
            for probe in PROBES])
    return {
        "ramps": ramps,
        "start_us": worst(list(ramps.values())),
        "ibias_ua": started["ibias_n"] * 1e6,
    }


def main():
    try:
        result = measure(wrdata.run_dir())
    except MeasureError as error:
        sys.exit(f"bias_start: {error}")
    for ramp, value in result["ramps"].items():
        if value is not None:
            print(wrdata.figure(f"start_{ramp}_us", value))
    print(wrdata.figure("ibias_ua", result["ibias_ua"]))
    if result["start_us"] is None:
        failed = [ramp for ramp, value in result["ramps"].items() if value is None]
        sys.exit(f"bias_start: bias settles more than {STARTED_BAND:.0%} away from its started current "
                 f"after the {', '.join(failed)} ramp")
    print(wrdata.figure("start_us", result["start_us"]))


if __name__ == "__main__":
    main()
