"""Worst error of the reference and baseline bits against their binary weights."""

import re
import sys

from measure import wrdata
from measure.wrdata import MeasureError

BITS = 8
CF = 28.0e-12          # integrating capacitance at tt, 16 x 1.75 pF
UNIT = {"ref": 20e-15, "base": 10e-15}
# A reference bit lowers OUT with D = 0 and a baseline bit raises it.
SIGN = {"ref": -1, "base": +1}
LINE = re.compile(r"^(ref|base)_step_mv_(\d+) = (\S+)$")
GAIN = re.compile(r"^input_gain_base(\d+) = (\S+)$")
INPUT_CODES = (0, 255)   # baseline codes of the input-node runs, reference at 100


def read_steps(text):
    """{(array, bit): step in volts} from the lines that the bits deck prints."""
    steps = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                steps[(match[1], int(match[2]))] = float(match[3]) * 1e-3
            except ValueError:
                raise MeasureError(f"unparsed step: {line.strip()}") from None
    missing = [f"{array}{bit}" for array in UNIT for bit in range(BITS) if (array, bit) not in steps]
    if missing:
        raise MeasureError(f"no step for {', '.join(missing)}")
    return steps


def read_input_gains(text):
    """{baseline code: OUT step per cycle per volt at INP} from the input-node runs."""
    gains = {}
    for line in text.splitlines():
        match = GAIN.match(line.strip())
        if match:
            try:
                gains[int(match[1])] = float(match[2])
            except ValueError:
                raise MeasureError(f"unparsed gain: {line.strip()}") from None
    missing = [str(code) for code in INPUT_CODES if code not in gains]
    if missing:
        raise MeasureError(f"no input-node gain at baseline code {', '.join(missing)}")
    return gains


def input_capacitance_pf(gain):
    """Input node capacitance in P2: the charge per cycle per volt at INP lands on Cf."""
    if gain <= 0:
        raise MeasureError(f"input-node gain {gain} is not positive")
    return 1e12 * gain * CF


def bit_errors_pct(steps, array, supply):
    """Signed error of each bit's capacitance against 2^bit units, in percent."""
    errors = []
    for bit in range(BITS):
        capacitance = SIGN[array] * steps[(array, bit)] * CF / supply
        nominal = UNIT[array] * 2**bit
        errors.append(100 * (capacitance - nominal) / nominal)
    return errors


def worst(errors):
    return max(errors, key=abs)


def figures(text, supply):
    steps = read_steps(text)
    values = {f"{array}_worst_pct": worst(bit_errors_pct(steps, array, supply)) for array in UNIT}
    for code, gain in read_input_gains(text).items():
        values[f"input_pf_base{code}"] = input_capacitance_pf(gain)
    return values


def main():
    try:
        log = wrdata.run_dir() / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        for name, value in figures(log.read_text(), wrdata.corner_value("VDD")).items():
            print(wrdata.figure(name, value))
    except MeasureError as error:
        print(f"bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
