import sys

import numpy as np

from measure import wrdata
from measure.wrdata import MeasureError

RAMPS = ("20u", "1m")
PROBES = ("ibias_n", "ibias_p")
BAND = 0.01
STARTED_BAND = 0.03  # the settled current must be this close to the started operating point, both sides
STARTED_MIN = 0.1e-6  # A, below this the kicked reference run did not start either


def rising_crossing(time, signal, level):
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def average(time, signal, window):
    """Mean of signal over a centred window, at the samples a whole window away from both ends."""
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    inside = (time >= time[0] + window / 2) & (time <= time[-1] - window / 2)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the run is shorter than the {window * 1e6:.3g} us averaging window")
    centres = time[inside]
    later = np.interp(centres + window / 2, time, charge)
    earlier = np.interp(centres - window / 2, time, charge)
    return centres, (later - earlier) / window


def settling_time(time, ibias, origin, i_started, window=None):
    """Microseconds from origin to the last entry of ibias into its 1 % band, or None.

    The settled value is the last sample, or with a window (s) the last centred average over it.
    A bias that settles away from its started operating point, low or high, gives None.
    """
    time, ibias = (np.asarray(vector, dtype=float) for vector in (time, ibias))
    if window:
        time, ibias = average(time, ibias, window)
    settled = ibias[-1]
    if not abs(settled - abs(i_started)) <= STARTED_BAND * abs(i_started) or settled <= 0:
        return None

    # last entry into the band
    error = np.abs(ibias - settled) - BAND * settled
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        entry = time[0]
    else:
        last = outside[-1]
        fraction = error[last] / (error[last] - error[last + 1])
        entry = time[last] + fraction * (time[last + 1] - time[last])

    return max(entry - origin, 0.0) * 1e6


def start_time(time, avdd, ibias, i_started):
    """Microseconds from AVDD at 99 % to the last entry of ibias into its 1 % band, or None."""
    time, avdd = np.asarray(time, dtype=float), np.asarray(avdd, dtype=float)
    supply_ready = rising_crossing(time, avdd, 0.99 * avdd[-1])
    if supply_ready is None:
        return None
    return settling_time(time, ibias, supply_ready, i_started)


def worst(values):
    """Largest of the times, or None when any of them is None."""
    if any(value is None for value in values):
        return None
    return max(values)


def ramp_starts(folder, prefix, reference_extra=()):
    """The kicked reference run, its started probe currents, and the worst start time of each ramp."""
    reference = wrdata.read(folder / f"{prefix}_ref.txt", PROBES + reference_extra)
    started = {probe: abs(reference[probe][-1]) for probe in PROBES}
    if min(started.values()) < STARTED_MIN:
        raise MeasureError("the kicked reference run did not start the bias")
    ramps = {}
    for ramp in RAMPS:
        run = wrdata.read(folder / f"{prefix}_{ramp}.txt", ("avdd",) + PROBES)
        time = run[next(iter(run))]
        ramps[ramp] = worst([
            start_time(time, run["avdd"], np.abs(run[probe]), started[probe])
            for probe in PROBES])
    return reference, started, ramps


def measure(folder):
    reference, _, results = ramp_starts(folder, "startup", ("iavdd",))
    return {
        "start_us": results,
        "ibias_ua": abs(reference["ibias_n"][-1]) * 1e6,
        "iavdd_ua": abs(reference["iavdd"][-1]) * 1e6,
    }


def main():
    try:
        result = measure(wrdata.run_dir())
    except MeasureError as error:
        sys.exit(f"startup: {error}")
    failed = []
    for ramp, value in result["start_us"].items():
        if value is None:
            failed.append(ramp)
        else:
            print(wrdata.figure("start_us", value))
    print(wrdata.figure("ibias_ua", result["ibias_ua"]))
    print(wrdata.figure("iavdd_ua", result["iavdd_ua"]))
    if failed:
        sys.exit(f"startup: bias settles more than {STARTED_BAND:.0%} away from its started current after the {', '.join(failed)} ramp")


if __name__ == "__main__":
    main()
