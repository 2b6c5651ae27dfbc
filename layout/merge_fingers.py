import pathlib
import re
import sys

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
SIZES = ("ad", "pd", "as", "ps", "w", "l")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def number(x):
    return f"{x:.10g}"


def device(fields):
    if len(fields) != 6 + len(SIZES) or not MOSFET.fullmatch(fields[5]):
        raise NetlistError("not a MOSFET with drain, gate, source, bulk, model and sizes")
    sizes = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or key not in SIZES or key in sizes:
            raise NetlistError(f"unexpected parameter {field}")
        sizes[key] = value(text)
    name, drain, gate, source, bulk, model = fields[:6]
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "nf": 1, "fields": fields, **sizes}


def absorb(group, finger):
    # A finger drawn the other way round brings its source diffusion to the group's drain.
    swapped = finger["drain"] != group["drain"]
    group["ad"] += finger["as"] if swapped else finger["ad"]
    group["pd"] += finger["ps"] if swapped else finger["pd"]
    group["as"] += finger["ad"] if swapped else finger["as"]
    group["ps"] += finger["pd"] if swapped else finger["ps"]
    group["w"] += finger["w"]
    group["nf"] += 1


def line_of(item):
    if isinstance(item, str):
        return item
    if item["nf"] == 1:
        return " ".join(item["fields"])
    nets = " ".join(item[key] for key in ("name", "drain", "gate", "source", "bulk", "model"))
    sizes = " ".join(f"{key}={number(item[key])}" for key in SIZES)
    return f"{nets} {sizes} nf={item['nf']}"


def merge(text):
    items = []
    groups = {}
    for count, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if not fields or line.startswith("*") or fields[0].lower() in (".subckt", ".ends"):
                items.append(line)
            elif fields[0][0] in "Cc" and len(fields) == 4:
                value(fields[3])
                items.append(line)
            elif fields[0][0] in "Xx":
                finger = device(fields)
                key = (finger["model"], finger["l"], finger["gate"], finger["bulk"],
                       frozenset((finger["drain"], finger["source"])))
                if key in groups:
                    absorb(groups[key], finger)
                else:
                    groups[key] = finger
                    items.append(finger)
            else:
                raise NetlistError("not a comment, subcircuit line, capacitor or MOSFET")
        except NetlistError as error:
            raise NetlistError(f"line {count}: {error}: {line.strip()}") from None
    return "\n".join(line_of(item) for item in items) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        extracted = source.read_text()
        merged = merge(extracted)
    except (OSError, NetlistError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    target.write_text(merged)
    before = sum(1 for line in extracted.splitlines() if line.startswith(("X", "x")))
    after = sum(1 for line in merged.splitlines() if line.startswith(("X", "x")))
    print(f"{target}: {before} fingers in {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
