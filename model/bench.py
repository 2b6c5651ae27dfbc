"""Model and agreement benches: block runs at signoff's corner, then the model.

    python3 -m model.bench noise    noise at 4096 cycles (estimate from .noise)
    python3 -m model.bench agree    model count minus transistor count at dC = +0.5 and -0.5 pF
"""

import dataclasses
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import conv, wrdata
from model import blocks, runs, sigil_model
from model.sigil_model import ModelError

NOISE_CYCLES = 4096
NOISE_SEEDS = range(1, 65)
NOISE_DC = (-0.5e-12, 0.0, 0.5e-12)     # at both conversion points and the middle, all dead-zone centres
AGREE_DC = (0.5e-12, -0.5e-12)
AGREE_CYCLES = 128
CONV_WAIT_S = 45 * 60           # the conv bench's own runs at +-0.5 pF are the first that the sign-off starts
MODEL_WAIT_S = 45 * 60          # the model bench at the corner starts just before
# The transistor transient carries no device noise, so neither does the model it is held against.
AGREE_EFFECTS = sigil_model.Effects(ktc=False, white=False, flicker=False)


def corner():
    try:
        return {"name": wrdata.corner_name(), "vdd": wrdata.corner_value("VDD"), "vcm": wrdata.corner_value("VCM"),
                "temp": wrdata.corner_value("TEMP"), "dvdd": wrdata.corner_value("DVDD")}
    except wrdata.MeasureError as error:
        raise ModelError(str(error)) from None


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: run under signoff")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def print_parameters(parameters):
    p = parameters
    lines = {
        "gain_db": 20.0 * math.log10(p.gain),
        "unity_mhz": p.unity_hz / 1e6,
        "slew_ua": p.slew_a * 1e6,
        "cref_pf": p.cref * 1e12,
        "cf_pf": p.cf * 1e12,
        "cin_pf": p.cin * 1e12,
        "offset_res_uv": p.offset_res * 1e6,
        "white_nv": p.noise_white ** 0.5 * 1e9,
        "flicker_1khz_nv": (p.noise_flicker / 1e3 ** p.flicker_exponent) ** 0.5 * 1e9,
        "flicker_exponent": p.flicker_exponent,
        "dead_zone_af": sigil_model.dead_zone(p) * 1e18,
        "chopper_rate": p.chopper_rate,
    }
    for name, value in lines.items():
        print(wrdata.figure(name, value))


def save(folder, parameters):
    (Path(folder) / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")


def noise_bench(folder, header, netlist, conditions):
    parameters = blocks.run(folder / "blocks", header, netlist, conditions)
    save(folder, parameters)
    print_parameters(parameters)
    worst = 0.0
    for dc in NOISE_DC:
        name = f"{dc * 1e12:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")
        rms, plain = sigil_model.noise(parameters, dc, NOISE_CYCLES, NOISE_SEEDS)
        print(wrdata.figure(f"noise_{name}_af", rms * 1e18))
        print(wrdata.figure(f"noise_count_{name}_af", plain * 1e18))
        worst = max(worst, rms)
    print(wrdata.figure("noise_af", worst * 1e18))


def model_parameters(header, netlist, conditions):
    """The parameters that the model bench found at this corner for the same circuit, or None."""
    run = runs.folder("model", conditions["name"])
    if run is None:
        return None

    def ready(run):
        try:
            return sigil_model.Parameters.from_dict(json.loads((run / "parameters.json").read_text()))
        except (OSError, ValueError, TypeError, ModelError):
            return None

    parameters = runs.wait_for(run, ready, MODEL_WAIT_S)
    if parameters is None or not runs.same_circuit(run, header, netlist, deck="header.spice"):
        print(f"model: no parameters of the model bench at {conditions['name']} for this circuit, blocks simulated here",
              file=sys.stderr)
        return None
    print(f"model: parameters taken from {run}", file=sys.stderr)
    return parameters


def agree_bench(folder, header, netlist, conditions):
    def transistor(dc):
        value = f"{dc * 1e12:g}p"
        done = runs.reuse("conv", runs.point_name(conditions["name"], dc=value), "count", header, netlist,
                          {"dc": value, "basecode": 0}, wait_s=CONV_WAIT_S)
        if done is None:
            run = folder / f"conv_dc{dc * 1e12:+.1f}p"
            blocks.simulate(run, "conv", header, netlist, {"dc": value}, minutes=90)
        else:
            run = done[0]
        names = ["v(eoc)", "v(xdut.rst)"] + [f"v(dout{bit})" for bit in range(conv.BITS)]
        try:
            logic = wrdata.read(run / "conv_logic.txt", names)
            return conv.count_at_eoc(logic, conditions["dvdd"])
        except wrdata.MeasureError as error:
            raise ModelError(f"conversion at {dc * 1e12:g} pF: {error}") from None

    with ThreadPoolExecutor(max_workers=3) as pool:
        counts = {dc: pool.submit(transistor, dc) for dc in AGREE_DC}
        parameters = model_parameters(header, netlist, conditions)
        if parameters is None:
            parameters = pool.submit(blocks.run, folder / "blocks", header, netlist, conditions).result()
        counts = {dc: future.result() for dc, future in counts.items()}
    save(folder, parameters)
    print_parameters(parameters)
    errors = {}
    for dc, count in counts.items():
        ones = sigil_model.convert(parameters, dc, AGREE_CYCLES, AGREE_EFFECTS)[0]
        sign = "pos" if dc > 0 else "neg"
        errors[sign] = ones - count
        print(wrdata.figure(f"transistor_{sign}", count))
        print(wrdata.figure(f"model_{sign}", ones))
    print(wrdata.figure("count_error", max(errors.values(), key=abs)))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("noise", "agree"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        header, netlist = environment()
        conditions = corner()
        folder = wrdata.run_dir()
        {"noise": noise_bench, "agree": agree_bench}[argv[1]](folder, header, netlist, conditions)
        print(wrdata.figure("cpu_s", wrdata.cpu_seconds()))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
