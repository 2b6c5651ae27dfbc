"""Worst error of the reference and baseline bits against their binary weights.

Each run of the bits deck measures one pair of bits and prints the first of them as bits_first; the rows take
the worst over the runs of all four pairs.
"""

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
FIRST = re.compile(r"^bits_first = (\S+)$")
PAIR = 2


def first_bit(text):
    """The first bit of the pair that the run measured."""
    values = [match[1] for match in map(FIRST.match, (line.strip() for line in text.splitlines())) if match]
    if len(values) != 1:
        raise MeasureError(f"expected one bits_first line, found {len(values)}")
    try:
        first = float(values[0])
    except ValueError:
        raise MeasureError(f"unparsed bits_first: {values[0]}") from None
    if first != int(first) or int(first) not in range(0, BITS, PAIR):
        raise MeasureError(f"bits_first = {values[0]} is not the first bit of a pair")
    return int(first)


def read_steps(text, bits):
    """{(array, bit): step in volts} from the lines that the bits deck prints, for the given bits."""
    steps = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                steps[(match[1], int(match[2]))] = float(match[3]) * 1e-3
            except ValueError:
                raise MeasureError(f"unparsed step: {line.strip()}") from None
    missing = [f"{array}{bit}" for array in UNIT for bit in bits if (array, bit) not in steps]
    if missing:
        raise MeasureError(f"no step for {', '.join(missing)}")
    extra = [f"{array}{bit}" for (array, bit) in steps if bit not in bits]
    if extra:
        raise MeasureError(f"steps for bits outside the pair: {', '.join(extra)}")
    return steps


def bit_errors_pct(steps, array, supply, bits):
    """Signed error of each bit's capacitance against 2^bit units, in percent."""
    errors = []
    for bit in bits:
        capacitance = SIGN[array] * steps[(array, bit)] * CF / supply
        nominal = UNIT[array] * 2**bit
        errors.append(100 * (capacitance - nominal) / nominal)
    return errors


def worst(errors):
    return max(errors, key=abs)


def figures(text, supply):
    first = first_bit(text)
    bits = range(first, first + PAIR)
    steps = read_steps(text, bits)
    return {f"{array}_worst_pct": worst(bit_errors_pct(steps, array, supply, bits)) for array in UNIT}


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
