"""Block simulations that give the model its parameters at one corner."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from measure import offset as offset_bench, settle, wrdata
from model import runs
from model.sigil_model import ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INCLUDE = re.compile(r"(?im)^\.include\s+\"?([^\s\"]+)\"?\s*$")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*failed!\s*$|"
                     r"undefined parameter.*|.*no such vector.*)")

SENSOR_PAD = 10.5e-12           # C1 + C2 and the common pin's pad in every bench
P2_GAPS = 20e-9                 # two non-overlap gaps taken from each half period
FULL_SCALE = 3.6e-12            # settle bench packet: (1.6 + 2.0) pF
NOISE_BAND = (10.0, 10e6)       # .noise sweep


# DECKS
def expand(path, seen=()):
    """A deck with every .include inlined, the kit's own files left as includes."""
    path = Path(path)
    if path in seen:
        raise ModelError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        match = INCLUDE.match(line)
        if match and "$PDK_ROOT" not in match[1]:
            lines.append(expand((path.parent / match[1]).resolve(), (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(name, header, netlist, parameters=None):
    """benches/NAME.sp as a run deck on signoff's header and netlist, with .param overrides last."""
    body = expand(BENCHES / f"{name}.sp").split("\n")
    title, rest = body[0], "\n".join(body[1:])
    rest = rest.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", str(ROOT))
    overrides = "\n".join(f".param {key}={value}" for key, value in (parameters or {}).items())
    text = f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{rest}"
    if overrides:
        text = re.sub(r"(?im)^\.end\s*$", overrides + "\n.end", text)
    return text


def simulate(folder, name, header, netlist, parameters=None, minutes=60):
    """Run one deck in its own folder and return the text of its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(name, header, netlist, parameters))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{folder.name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failures = FAILURE.findall(log)
    if done.returncode != 0 or failures:
        raise ModelError(f"{folder.name}: ngspice failed ({failures[0].strip() if failures else done.returncode})")
    return log


def figures(log, names):
    values = {}
    for name, text in FIGURE.findall(log):
        try:
            values[name] = float(text)
        except ValueError:
            continue
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"the deck printed no {', '.join(missing)}")
    return values


def input_units(netlist):
    """Units of 20 fF and 10 fF on the input node: every group of both arrays, selected or parked."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text().lower())
    cells = {}
    for name, body in re.findall(r"(?ms)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        cells[name] = [[word for word in line.split() if "=" not in word][-1]
                       for line in body.split("\n") if line.startswith("x")]

    def count(cell):
        return sum(1 if child.startswith("sky130_fd_pr__cap_mim") else count(child) for child in cells.get(cell, []))

    if "sigil_swnet" not in cells:
        raise ModelError(f"{netlist}: no sigil_swnet")
    groups = cells["sigil_swnet"]
    reference = sum(count(cell) for cell in groups if cell.startswith("sigil_cref"))
    baseline = sum(count(cell) for cell in groups if cell.startswith("sigil_cbase"))
    if reference == 0 or baseline == 0:
        raise ModelError(f"{netlist}: no reference or baseline units in sigil_swnet")
    return reference, baseline


# FITS
def flicker_fit(frequency, density):
    """White level (V^2/Hz), 1/f level at 1 Hz (V^2/Hz) and exponent of an input-referred noise density."""
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if band.sum() < 5:
        raise ModelError("too few noise points in the fitting band")
    f, s = frequency[band], density[band]

    # Fitted as logarithms, since the two levels lie orders of magnitude apart
    def shape(f, log_white, log_flicker, exponent):
        return np.logaddexp(log_white, log_flicker - exponent * np.log(f))

    start = (math.log(s[-1]), math.log(s[0] * f[0]), 1.0)
    try:
        fit, _ = optimize.curve_fit(shape, f, np.log(s), p0=start,
                                    bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 1.5]))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"noise fit failed: {error}") from None
    fit = (math.exp(fit[0]), math.exp(fit[1]), fit[2])
    return tuple(float(value) for value in fit)


def slew_fit(settle_s, step_v, tau_s):
    """Slew rate (V/s) that gives the measured 0.1 % settling time of a step with this tau."""

    def time(rate):
        linear = rate * tau_s
        slewing = max(step_v - linear, 0.0) / rate
        return slewing + tau_s * math.log(min(step_v, linear) / (1e-3 * step_v))

    linear_only = tau_s * math.log(1e3)
    if settle_s <= linear_only:
        return math.inf
    return optimize.brentq(lambda rate: time(rate) - settle_s, step_v / settle_s, 1e6 * step_v / tau_s)


# ALL BLOCKS AT ONE CORNER
# The sign-off's own loop-gain, settle and offset runs at the corner (the offset without mismatch) serve
# where they simulated this netlist. The noise run is the model's own, so it starts before the waits.
REUSED = {"ota_ac": "ibias_ratio", "settle": "settle_ns", "offset": "ibias_ratio"}
REUSE_WAIT_S = 45 * 60
BLOCKS = ("ota_ac", "ota_noise", "offset", "settle")


def run(folder, header, netlist, corner):
    """Parameters at this corner from the OTA's loop gain and noise, the offset and settle benches."""
    folder = Path(folder)

    def job(name):
        return lambda: simulate(folder / name, name, header, netlist)

    found = {}
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SIGIL_MODEL_JOBS", "2"))) as pool:
        futures = {name: pool.submit(job(name)) for name in BLOCKS if name not in REUSED}
        for name, figure in REUSED.items():
            done = runs.reuse(name, corner["name"], figure, header, netlist, wait_s=REUSE_WAIT_S)
            if done is None:
                futures[name] = pool.submit(job(name))
            else:
                found[name] = done
        done = {name: (folder / name, future.result()) for name, future in futures.items()}
    done.update(found)
    return parameters({name: run for name, (run, _) in done.items()},
                      {name: log for name, (_, log) in done.items()}, netlist, corner)


def parameters(folders, logs, netlist, corner):
    loop = figures(logs["ota_ac"], ["gain_db", "unity_p2_ch0_mhz", "unity_p2_ch1_mhz"])
    offset = figures(logs["offset"], ["offset_uv", "cf_pf", "cref_unit_ff", "ref_code"])
    trim = figures(logs["settle"], ["ref_code", "cref_unit_ff"])
    if trim["ref_code"] != offset["ref_code"]:
        raise ModelError("the offset and settle benches chose different reference codes")

    # The settling row also checks that the packets met both chopper states; the model takes the worst time.
    names = ["v(out)", "v(sum)", "v(p2)", "v(p2e)", "v(rst)", "v(ch)"]
    try:
        settle_s = max(settle.figures(wrdata.read(folders["settle"] / f"settle_{packet}_{lead}.txt", names),
                                      corner["vdd"], corner["vcm"], settle.LINEAR_LIMIT)["settle_ns"]
                       for packet in settle.PACKETS for lead in settle.LEADS) * 1e-9
        chop = wrdata.read(folders["offset"] / "offset_chop.txt", offset_bench.RECORD_NAMES)
        rate = offset_bench.chopper_rate(chop, corner["vdd"])
    except wrdata.MeasureError as error:
        raise ModelError(f"settle or offset record: {error}") from None

    densities = []
    for chop in (0, 1):
        try:
            record = wrdata.read(folders["ota_noise"] / f"ota_noise_ch{chop}.txt", ["inoise_spectrum"])
        except wrdata.MeasureError as error:
            raise ModelError(f"noise: {error}") from None
        frequency = record[next(iter(record))]
        densities.append(record["inoise_spectrum"] ** 2)
    white, flicker, exponent = flicker_fit(frequency, np.maximum(*densities))

    unit = offset["cref_unit_ff"] * 1e-15
    reference_units, baseline_units = input_units(netlist)
    cf = offset["cf_pf"] * 1e-12
    unity = min(loop["unity_p2_ch0_mhz"], loop["unity_p2_ch1_mhz"]) * 1e6
    tau_s = 1.0 / (2.0 * math.pi * unity)
    period = 1.0 / 1.024e6
    load = 10.4e-12
    slew = slew_fit(settle_s, FULL_SCALE * corner["vdd"] / cf, tau_s)
    return Parameters(
        vdrv=corner["vdd"],
        cref=offset["ref_code"] * unit,
        cf=cf,
        cin=SENSOR_PAD + unit * (reference_units + baseline_units / 2.0),
        temp_c=corner["temp"],
        gain=10.0 ** (loop["gain_db"] / 20.0),
        unity_hz=unity,
        slew_a=slew * load,
        cload=load,
        t_settle=period / 2.0 - P2_GAPS,
        offset_res=offset["offset_uv"] * 1e-6,
        noise_white=white,
        noise_flicker=flicker,
        flicker_exponent=exponent,
        chopper_rate=rate,
    )
