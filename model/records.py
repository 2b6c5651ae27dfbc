"""Records too long for CI: linearity and noise against cycles, per corner, from the model.

    python3 -m model.records linearity FOLDER [CORNER ...]
    python3 -m model.records noise FOLDER [CORNER ...]

FOLDER holds signoff's model runs (build/signoff/sigil.sim.model/spec/model), one folder per corner
with the parameters.json that the model bench wrote there. Results go to build/records/ as CSV,
and a summary is printed as a Markdown table.
"""

import csv
import json
import sys
from pathlib import Path

import numpy as np

from model.sigil_model import ModelError, Parameters, convert, count_estimate, estimate, ideal_count, noise

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RECORDS = Path("build/records")
LINEARITY_DC = np.round(np.linspace(-0.8e-12, 0.8e-12, 161), 18)
LINEARITY_CYCLES = 4096
CONVERSION_CYCLES = 128         # beside the transistor conversions in the datasheet
NOISE_CYCLES = (128, 256, 512, 1024, 2048, 4096, 16384, 65536)
NOISE_DC = 0.5e-12
NOISE_SEEDS = range(1, 65)


def load(folder, corner):
    path = Path(folder) / corner / "parameters.json"
    if not path.is_file():
        raise ModelError(f"{path}: no such file; run the model bench at {corner} first")
    try:
        return Parameters.from_dict(json.loads(path.read_text()))
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None


def linearity(folder, corners):
    rows = []
    for corner in corners:
        parameters = load(folder, corner)
        for cycles in (CONVERSION_CYCLES, LINEARITY_CYCLES):
            for dc in LINEARITY_DC:
                ones, x_final, decisions, _ = convert(parameters, dc, cycles)
                rows.append({"corner": corner, "dc_pf": dc * 1e12, "cycles": cycles, "count": ones,
                             "ideal_count": ideal_count(dc, cycles, parameters.cref),
                             "estimate_pf": estimate(parameters, decisions, x_final) / 2 * 1e12,
                             "count_estimate_pf": count_estimate(parameters, ones, x_final, cycles) / 2 * 1e12})
    write(RECORDS / "linearity.csv", rows)

    # Against the ideal count with this corner's trimmed Cref, and the estimate against its own
    # straight line, which leaves the dead zones and the settling error
    print("| Corner | Cref (pF) | Worst count - ideal (counts) | At dC (pF) | Offset of the line (aF) "
          "| Worst deviation from the line (aF) | The same, count and residue alone (aF) |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner and row["cycles"] == LINEARITY_CYCLES]
        worst = max(mine, key=lambda row: abs(row["count"] - row["ideal_count"]))
        dc = np.array([row["dc_pf"] for row in mine])
        found = np.array([row["estimate_pf"] for row in mine])
        slope, offset = np.polyfit(dc, found, 1)
        deviation = np.max(np.abs(found - (slope * dc + offset))) * 1e6
        plain = np.array([row["count_estimate_pf"] for row in mine])
        plain_deviation = np.max(np.abs(plain - np.polyval(np.polyfit(dc, plain, 1), dc))) * 1e6
        cref = load(folder, corner).cref * 1e12
        print(f"| {corner} | {cref:.4f} | {worst['count'] - worst['ideal_count']:+.1f} | {worst['dc_pf']:+.2f} "
              f"| {offset * 1e6:+.0f} | {deviation:.0f} | {plain_deviation:.0f} |")


def noise_record(folder, corners):
    rows = []
    for corner in corners:
        parameters = load(folder, corner)
        for cycles in NOISE_CYCLES:
            rms, plain = noise(parameters, NOISE_DC, cycles, NOISE_SEEDS)
            rows.append({"corner": corner, "cycles": cycles, "noise_af": rms * 1e18, "noise_count_af": plain * 1e18})
    write(RECORDS / "noise.csv", rows)
    print("| Cycles | " + " | ".join(corners) + " |")
    print("|---" * (len(corners) + 1) + "|")
    for cycles in NOISE_CYCLES:
        cells = [f"{row['noise_af']:.1f} ({row['noise_count_af']:.1f})" for row in rows if row["cycles"] == cycles]
        print(f"| {cycles} | " + " | ".join(cells) + " |")


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv):
    if len(argv) < 3 or argv[1] not in ("linearity", "noise"):
        print(__doc__, file=sys.stderr)
        return 2
    corners = argv[3:] or CORNERS
    try:
        {"linearity": linearity, "noise": noise_record}[argv[1]](argv[2], corners)
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
