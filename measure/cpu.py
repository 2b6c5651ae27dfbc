"""CPU minutes of each bench in one sign-off run, read from the cpu_s that every run prints.

    python3 -m measure.cpu build/signoff/sigil [build/cpu]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"(?m)^cpu_s\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "command.log")


def run_seconds(point):
    """The last cpu_s printed in a run folder, or None where it printed none."""
    for name in LOGS:
        log = point / name
        if log.is_file():
            found = CPU.findall(log.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def bench_label(bench, point):
    if bench == "offset":
        return "offset samples" if "_sample_" in point else "offset, no mismatch"
    return bench


def spec_runs(spec):
    """{label: [seconds, runs]} over SPEC/BENCH/POINT, and the run folders that printed no cpu_s."""
    table, missing = defaultdict(lambda: [0.0, 0]), []
    for point in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        seconds = run_seconds(point)
        if seconds is None:
            missing.append(point)
            continue
        entry = table[bench_label(point.parent.name, point.name)]
        entry[0] += seconds
        entry[1] += 1
    return table, missing


def fault_runs(faults):
    """{fault: [seconds, runs]} over the fault runs' own spec folders."""
    table, missing = defaultdict(lambda: [0.0, 0]), []
    for spec in sorted(faults.glob("*/run/spec")):
        runs, lost = spec_runs(spec)
        entry = table[spec.parent.parent.name]
        entry[0] += sum(seconds for seconds, _ in runs.values())
        entry[1] += sum(count for _, count in runs.values())
        missing += lost
    return table, missing


def timed_step(path):
    """Seconds of user and system CPU that /usr/bin/time wrote for one make step."""
    words = path.read_text().split()
    if len(words) < 2:
        raise ValueError(f"{path}: no user and system time")
    return float(words[-2]) + float(words[-1])


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    if not (run / "spec").is_dir():
        print(f"cpu: {run}/spec: no such folder", file=sys.stderr)
        return 1
    benches, missing = spec_runs(run / "spec")
    faults, lost = fault_runs(run / "faults")
    missing += lost
    rows = [(label, *benches[label]) for label in sorted(benches)]
    rows += [(f"fault {name}", *faults[name]) for name in sorted(faults)]
    if len(argv) == 3:
        for path in sorted(Path(argv[2]).glob("*.txt")):
            rows.append((f"make step: {path.stem}", timed_step(path), 1))
    print("| Bench | Runs | CPU minutes |")
    print("|---|---|---|")
    for label, seconds, count in rows:
        print(f"| {label} | {count} | {seconds / 60:.1f} |")
    print(f"| runs of this sign-off with a cpu_s | {sum(c for _, _, c in rows if c)} | "
          f"{sum(s for label, s, _ in rows if not label.startswith('make step')) / 60:.1f} |")
    for point in missing:
        print(f"cpu: {point} printed no cpu_s", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
