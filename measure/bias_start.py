import sys

from measure import wrdata
from measure.startup import STARTED_BAND, ramp_starts, worst
from measure.wrdata import MeasureError


def measure(folder):
    _, started, ramps = ramp_starts(folder, "bias_start")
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
