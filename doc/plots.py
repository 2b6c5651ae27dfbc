import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import settle, wrdata  # noqa: E402
from measure.signal import falling_edges, logic_level, rising_edges  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

SIZE = (6.4, 4.0)                # inches at 100 dpi
DPI = 100
CONVERSION_CYCLES = 128
CONVERSION_ROWS = ("conv_pos", "conv_neg", "conv_full_pos", "conv_full_neg")
OTA_AC_CASES = (("p2", "boost off"), ("p2boost", "boost on"))


class PlotError(Exception):
    """An input that is missing or can't be drawn."""


# LIMITS AND CORNERS

def load_limits(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def corner_settings(limits, name):
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return corner
    raise PlotError(f"corner {name} is not in the limits file")


def corner_colours(limits):
    names = [corner["name"] for corner in limits.get("corner", [])]
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {name: cycle[index % len(cycle)] for index, name in enumerate(names)}


def spec_row(limits, name):
    for row in limits.get("spec", []):
        if row["name"] == name:
            return row
    raise PlotError(f"row {name} is not in the limits file")


# RUN FOLDERS

def netlist_kind(folder):
    """Which blocks the run folder simulated as extractions, read from the headers of its cells.spice."""
    cells = sorted(Path(folder).glob("**/cells.spice"))
    if not cells:
        return "netlist unknown"
    extracted = re.findall(r"^\* (sigil_\w+), extracted by", cells[0].read_text(), re.M)
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def read_csv(path, columns):
    """Rows of a CSV as dicts, lines starting with # skipped; every column in `columns` must be present."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return rows


def number(row, column, path):
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: {column} is not a number: {row[column]!r}") from None
    if not np.isfinite(value):
        raise PlotError(f"{path}: {column} is not finite")
    return value


def capacitance_pf(text):
    match = re.fullmatch(r"(-?[0-9.]+)p", text)
    if not match:
        raise PlotError(f"dc={text} is not in pF")
    return float(match.group(1))


def save(figure, path, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Comment": f"Drawn by doc/plots.py from {source}"})
    plt.close(figure)


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


# LOOP GAIN

def crossover_text(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin at the last downward 0 dB crossing, as the ota_ac bench reads them."""
    crossings = falling_edges(frequency, gain_db, 0.0)
    if len(crossings) == 0:
        return "no crossover"
    unity = crossings[-1]
    margin = 180 - abs(np.interp(unity, frequency, phase_deg))
    return f"{unity / 1e6:.1f} MHz, {margin:.0f} deg"


def plot_loop_gain(folder, output):
    folder = Path(folder)
    corner = folder.name
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for (phase, label), colour in zip(OTA_AC_CASES, ("C0", "C3")):
        for chop, style in ((0, "-"), (1, "--")):
            path = folder / f"ota_ac_{phase}_ch{chop}.txt"
            try:
                record = wrdata.read(path, ["loop_db", "loop_deg"])
            except MeasureError as error:
                raise PlotError(str(error)) from None
            frequency = record["frequency"] if "frequency" in record else next(iter(record.values()))

            # The bench's DC feedback inductor lifts the gain below about 10 Hz, so that end is left out.
            shown = frequency >= 10
            name = f"{label}, CH = {chop}, {crossover_text(frequency, record['loop_db'], record['loop_deg'])}"
            gain_axes.semilogx(frequency[shown], record["loop_db"][shown], style, color=colour, label=name)
            phase_axes.semilogx(frequency[shown], record["loop_deg"][shown], style, color=colour, label=name)

    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title(f"Integrator loop gain in P2, {corner}", fontsize=10)
    gain_axes.legend(fontsize=7, ncol=2)
    gain_axes.grid(True, which="both", linewidth=0.3)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.grid(True, which="both", linewidth=0.3)
    run = f"the ota_ac bench at {corner}, {netlist_kind(folder)}"
    caption(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, run)


# SETTLING

def settle_window(record, supply):
    """Start of the stretched P2 and the time at which its final value is read, as the settle measurement takes them."""
    time = record["time"]
    releases = falling_edges(time, record["v(rst)"], supply / 2)
    starts = rising_edges(time, record["v(p2)"], supply / 2)
    if len(releases) == 0 or not np.any(starts > releases[0]):
        raise PlotError("no P2 after RST is released")
    start = starts[starts > releases[0]][-1]
    ends = falling_edges(time, record["v(p2e)"], supply / 2)
    ends = ends[ends > start]
    if len(ends) == 0:
        raise PlotError("P2E never falls after the last P2 rises")
    return start, ends[0] - settle.FINAL_BEFORE_EDGE


def plot_settling(folder, output, limits, corner):
    folder = Path(folder) / "settle" / corner
    supply = corner_settings(limits, corner)["vdd"]
    limit_ns = spec_row(limits, "settling")["max"]
    figure, (out_axes, error_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    worst = 0.0
    for packet, colour in (("pos", "C0"), ("neg", "C3")):
        for lead in settle.LEADS:
            path = folder / f"settle_{packet}_{lead}.txt"
            try:
                record = wrdata.read(path, ["v(out)", "v(p2)", "v(p2e)", "v(rst)", "v(ch)"])
                start, end = settle_window(record, supply)
                settle_s, step = settle.settle_time(record["time"], record["v(out)"], start, end)
                chop = logic_level(float(np.interp(start, record["time"], record["v(ch)"])), supply)
            except (MeasureError, PlotError) as error:
                raise PlotError(f"{path}: {error}") from None
            worst = max(worst, settle_s)
            time = record["time"]
            shown = (time >= start - 20e-9) & (time <= end)
            elapsed_ns = (time[shown] - start) * 1e9
            final = np.interp(end, time, record["v(out)"])
            error_pct = (record["v(out)"][shown] - final) / abs(step) * 100
            style = "-" if chop == 0 else "--"
            sign = "+" if packet == "pos" else "-"
            name = f"{sign} packet, CH = {chop}, {settle_s * 1e9:.0f} ns"
            out_axes.plot(elapsed_ns, record["v(out)"][shown], style, color=colour, label=name)
            error_axes.plot(elapsed_ns, error_pct, style, color=colour)

    band_pct = settle.BAND * 100
    error_axes.axhspan(-band_pct, band_pct, color="0.85")
    error_axes.set_ylim(-10 * band_pct, 10 * band_pct)
    error_axes.set_xlim(-20, 2 * limit_ns)
    for axes in (out_axes, error_axes):
        axes.axvline(limit_ns, color="0.3", linewidth=0.8, linestyle=":")
        axes.axvline(worst * 1e9, color="0.3", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    out_axes.set_ylabel("OUT (V)")
    out_axes.set_title(f"Integrator step in the stretched P2, {corner}", fontsize=10)
    out_axes.legend(fontsize=7)
    error_axes.set_ylabel("error (% of step)")
    error_axes.set_xlabel("time from P2 rising (ns)")
    error_axes.text(limit_ns, 8 * band_pct, f" limit {limit_ns:g} ns", fontsize=7, va="top")
    error_axes.text(worst * 1e9, -8 * band_pct, f"worst {worst * 1e9:.0f} ns ", fontsize=7, ha="right")
    run = f"the settle bench at {corner}, {netlist_kind(folder)}"
    caption(figure, f"{run}, band of {band_pct:g} % shaded")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, run)


# COUNT AGAINST DC

def transistor_counts(values_path):
    rows = read_csv(values_path, ["row", "where", "value"])
    points = {}
    for row in rows:
        if row["row"] not in CONVERSION_ROWS:
            continue
        words = row["where"].split()
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if "dc" not in settings:
            raise PlotError(f"{values_path}: {row['row']} at {row['where']!r} has no dc")
        points.setdefault(words[0], []).append((capacitance_pf(settings["dc"]), number(row, "value", values_path)))
    if not points:
        raise PlotError(f"{values_path}: no conversion rows")
    return points


def plot_count_vs_dc(model_path, values_path, output, limits, cycles=CONVERSION_CYCLES):
    columns = ["corner", "dc_pf", "cycles", "count", "ideal_count"]
    rows = [row for row in read_csv(model_path, columns) if number(row, "cycles", model_path) == cycles]
    if not rows:
        raise PlotError(f"{model_path}: no rows at {cycles} cycles")
    points = transistor_counts(values_path)
    colours = corner_colours(limits)

    figure, (count_axes, error_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                    gridspec_kw={"height_ratios": (2, 1)})
    model = {}
    for row in rows:
        model.setdefault(row["corner"], []).append(
            (number(row, "dc_pf", model_path), number(row, "count", model_path),
             number(row, "ideal_count", model_path)))
    model = {corner: np.array(sorted(series)) for corner, series in model.items()}
    ideal = next(iter(model.values()))[:, [0, 2]]
    corners = [name for name in colours if name in model or name in points]
    corners += sorted((set(model) | set(points)) - set(corners))
    for corner in corners:
        colour = colours.get(corner, "0.3")
        if corner in model:
            dc, count, ideal_count = model[corner].T
            count_axes.plot(dc, count, color=colour, linewidth=1, label=f"model, {corner}")
            error_axes.plot(dc, count - ideal_count, color=colour, linewidth=1)
        if corner in points:
            measured = np.array(sorted(points[corner]))
            expected = np.interp(measured[:, 0], ideal[:, 0], ideal[:, 1])
            count_axes.plot(measured[:, 0], measured[:, 1], "o", color=colour, markersize=5, fillstyle="none",
                            label=f"transistors, {corner}")
            error_axes.plot(measured[:, 0], measured[:, 1] - expected, "o", color=colour, markersize=5,
                            fillstyle="none")

    count_axes.plot(ideal[:, 0], ideal[:, 1], ":", color="0.4", linewidth=0.8, label="ideal")
    count_axes.set_ylabel(f"count ({cycles} cycles)")
    count_axes.set_title(f"{cycles}-cycle count against dC", fontsize=10)
    count_axes.legend(fontsize=6, ncol=2)
    count_axes.grid(True, linewidth=0.3)
    error_axes.set_ylabel("count - ideal")
    error_axes.set_xlabel("dC (pF)")
    error_axes.grid(True, linewidth=0.3)
    caption(figure, f"lines: behavioural model; points: transistor conversions of the sign-off run "
                    f"({netlist_kind(Path(values_path).parent / 'conv')})")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, "the model's linearity record and the sign-off conversion rows")


# NOISE AGAINST CYCLES

def noise_limits(limits):
    marks = []
    for row in limits.get("spec", []):
        if row.get("figure") != "model.noise_af":
            continue
        match = re.search(r"at (\d+) cycles", row["about"])
        if not match:
            raise PlotError(f"row {row['name']} names no number of cycles")
        marks.append((int(match.group(1)), row["max"], bool(row.get("stretch"))))
    if not marks:
        raise PlotError("the limits file has no noise row")
    return marks


def plot_noise_vs_cycles(noise_path, output, limits):
    rows = read_csv(noise_path, ["corner", "cycles", "noise_af"])
    colours = corner_colours(limits)
    figure, axes = plt.subplots(figsize=SIZE)
    corners = [name for name in colours if any(row["corner"] == name for row in rows)]
    corners += sorted({row["corner"] for row in rows} - set(corners))
    for corner in corners:
        series = sorted((number(row, "cycles", noise_path), number(row, "noise_af", noise_path))
                        for row in rows if row["corner"] == corner)
        cycles, noise = (np.array(column) for column in zip(*series))
        axes.loglog(cycles, noise, "o-", color=colours.get(corner, "0.3"), markersize=3, label=corner)

    for cycles, limit, stretch in noise_limits(limits):
        name = f"{'stretch ' if stretch else ''}limit {limit:g} aF at {cycles} cycles"
        axes.plot([cycles], [limit], "_", color="0.5" if stretch else "k", markersize=24, markeredgewidth=2,
                  label=name)
        axes.axvline(cycles, color="0.6", linewidth=0.6, linestyle=":")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.tick_params(which="minor", labelsize=7)
    axes.set_xlabel("cycles per conversion")
    axes.set_ylabel("input-referred rms noise (aF)")
    axes.set_title("Noise of C1 - C2 against conversion length", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    caption(figure, "behavioural model, quantization excluded, estimate from .noise")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, "the model's noise record")


# COMMAND LINE

PLOTS = ("loop_gain", "settling", "count_vs_dc", "noise_vs_cycles")


def model_record(folder, name, what):
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the behavioural model's {what} record has not been made")
    return path


def draw(name, options, limits):
    output = Path(options.output)
    if name == "loop_gain":
        plot_loop_gain(options.ota_ac, output / "ota_loop_gain.png")
    elif name == "settling":
        plot_settling(options.source, output / "settling.png", limits, options.corner)
    elif name == "count_vs_dc":
        plot_count_vs_dc(model_record(options.records, "linearity.csv", "linearity"),
                         Path(options.source) / "values.csv", output / "count_vs_dc.png", limits)
    elif name == "noise_vs_cycles":
        plot_noise_vs_cycles(model_record(options.records, "noise.csv", "noise"),
                             output / "noise_vs_cycles.png", limits)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from simulation results.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--from", dest="source", default=ROOT / "build/signoff/sigil/spec",
                        help="sign-off results: values.csv and the settle run folders")
    parser.add_argument("--ota-ac", default=ROOT / "build/signoff/sigil.sim.ota_ac/spec/ota_ac/tt",
                        help="run folder of the ota_ac bench at one corner")
    parser.add_argument("--records", default=ROOT / "build/records", help="folder of linearity.csv and noise.csv")
    parser.add_argument("--corner", default="ss_cold", help="corner of the settling plot")
    parser.add_argument("--limits", default=ROOT / "signoff/sigil.limits.toml")
    parser.add_argument("--output", default=ROOT / "doc/plots")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    failed = 0
    try:
        limits = load_limits(options.limits)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in options.plots or PLOTS:
        try:
            draw(name, options, limits)
            print(f"plots: {name} drawn")
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
