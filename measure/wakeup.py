import sys

import numpy as np

from measure import wrdata
from measure.signal import falling_edges
from measure.startup import PROBES, STARTED_BAND, STARTED_MIN, settling_time, worst
from measure.wrdata import MeasureError

# The running converter puts a clock-rate ripple of about 10 % on the bias lines, so the bias
# current is judged as its average over one 1.024 MHz clock period.
CLOCK_PERIOD = 1 / 1.024e6

# A bias that has not held its band for this long at the end of the averaged current is taken
# as still settling and gives no value, because the run is too short to trust its last value.
HOLD = 1e-6
STARTED = ("started_n", "started_p")


def wakeup_times(time, pd, rst, currents, started, supply):
    """bias_us, rst_us and wakeup_us counted from PD falling, each None when it has no value."""
    time, pd, rst = (np.asarray(vector, dtype=float) for vector in (time, pd, rst))
    pd_falls = falling_edges(time, pd, supply / 2)
    if len(pd_falls) == 0:
        raise MeasureError("PD never falls")
    release = pd_falls[0]

    rst_falls = falling_edges(time, rst, supply / 2)
    rst_falls = rst_falls[rst_falls >= release]
    rst_us = (rst_falls[0] - release) * 1e6 if len(rst_falls) else None

    bias_us = worst([
        settling_time(time, np.abs(current), release, i_started, window=CLOCK_PERIOD)
        for current, i_started in zip(currents, started)])
    latest = time[-1] - CLOCK_PERIOD / 2 - HOLD
    if bias_us is not None and release + bias_us * 1e-6 > latest:
        bias_us = None

    wakeup_us = None if bias_us is None or rst_us is None else max(bias_us, rst_us)
    return {"bias_us": bias_us, "rst_us": rst_us, "wakeup_us": wakeup_us}


def measure(folder, supply):
    run = wrdata.read(folder / "wakeup.txt", ("pd", "rst") + PROBES + STARTED)
    started = [abs(run[name][-1]) for name in STARTED]
    if min(started) < STARTED_MIN:
        raise MeasureError("the kicked reference bias did not start")
    time = run[next(iter(run))]
    return wakeup_times(time, run["pd"], run["rst"], [run[probe] for probe in PROBES], started, supply)


def main():
    try:
        result = measure(wrdata.run_dir(), wrdata.corner_value("DVDD"))
    except MeasureError as error:
        sys.exit(f"wakeup: {error}")
    for name in ("bias_us", "rst_us", "wakeup_us"):
        if result[name] is not None:
            print(wrdata.figure(name, result[name]))
    if result["bias_us"] is None:
        sys.exit(f"wakeup: bias settles more than {STARTED_BAND:.0%} away from its started current or is still settling at the end of the run")
    if result["rst_us"] is None:
        sys.exit("wakeup: RST is never released after PD falls")


if __name__ == "__main__":
    main()
