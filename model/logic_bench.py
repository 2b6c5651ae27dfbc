"""Controller bench: the RTL in Icarus Verilog, fed with decision streams from the model.

    python3 -m model.logic_bench

Prints logic.failures (failed or missing checks of sigil_ctrl_tb) and logic.reset_unknowns
(output bits still X or Z after PD, from sigil_ctrl_reset_tb).
"""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from measure import wrdata
from model.sigil_model import Parameters, convert

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sigil_ctrl.sv"
BENCH = ROOT / "benches" / "logic" / "sigil_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "sigil_ctrl_reset_tb.sv"
TIMEOUT_S = 240

PARAMETERS = Parameters(vdrv=1.8, cref=2e-12, cf=28e-12, cin=18e-12, gain=8000, unity_hz=4.5e6, slew_a=70e-6,
                        noise_white=3.5e-16, noise_flicker=2e-11, flicker_exponent=0.76)
CYCLES = {0: 128, 1: 4096, 2: 65536, 3: 65536}


class BenchError(Exception):
    """A simulator that could not run, or output that could not be read."""


class Plan:
    """Commands for the testbench, the model streams they use and the checks they must produce."""

    def __init__(self):
        self.lines = []
        self.streams = []                  # (cycles, dC in F, seed), conversion n is streams[n - 1]
        self.labels = []
        self.power_downs = 0
        self.starts = 0

    def command(self, verb, a=0, b=0, c=0):
        self.lines.append((verb, a, b, c))

    def stream(self, osr, dc, complete=True):
        cycles = CYCLES[osr]
        self.streams.append((cycles, dc, len(self.streams) + 1))
        number = len(self.streams)
        self.command("stream", number, cycles, None)     # ones filled in from the model
        self.labels += [f"conv{number}.sequence", f"conv{number}.hold"]
        if complete:
            self.labels += [f"conv{number}.eoc", f"conv{number}.count"]
        return number

    def power_down(self):
        self.command("pd", 1)
        self.power_downs += 1
        self.labels += [f"pd{self.power_downs}.outputs", f"pd{self.power_downs}.held"]

    def release(self):
        self.command("pd", 0)
        self.starts += 1
        self.labels.append(f"start{self.starts}.sequence")

    def upset(self, code):
        self.command("upset", code)
        self.starts += 1
        self.labels.append(f"start{self.starts}.sequence")

    def until(self, conversion, cycle):
        self.command("until", conversion, cycle)

    def finish(self):
        self.labels += ["eoc.width", "eoc.pulses", "plan"]


def build_plan():
    plan = Plan()

    # Power-up from random registers, then every OSR code with back-to-back conversions.
    # Each OSR change lands mid-conversion and must apply from the next one.
    plan.command("start", 1)
    plan.command("deposit", 101)
    plan.power_down()
    plan.command("cycles", 4)
    plan.command("osr", 0)
    plan.release()
    for dc in (-0.8e-12, -0.4e-12, 0.0, 0.4e-12, 0.8e-12):
        last = plan.stream(0, dc)
    plan.until(last, 40)
    plan.command("osr", 1)
    first = plan.stream(1, -0.6e-12)
    plan.stream(1, 0.2e-12)
    last = plan.stream(1, 0.7e-12)
    plan.until(first, 100)
    plan.command("delay", 400)             # D late in the cycle, still ahead of the falling edge
    plan.until(last, 2000)
    plan.command("osr", 2)
    plan.command("delay", 20)
    plan.stream(2, -0.5e-12)
    last = plan.stream(2, 0.3e-12)
    plan.until(last, 30000)
    plan.command("osr", 3)
    plan.stream(3, 0.6e-12)
    last = plan.stream(3, -0.7e-12)
    plan.until(last, 100)
    plan.command("osr", 0)
    plan.until(last, 40000)
    plan.command("osr", 1)

    # PD mid-conversion, then release into a fresh conversion
    aborted = plan.stream(1, 0.1e-12, complete=False)
    plan.until(aborted, 1500)
    plan.power_down()
    plan.command("cycles", 10)
    plan.command("osr", 0)
    plan.release()
    plan.stream(0, 0.5e-12)
    aborted = plan.stream(0, -0.3e-12, complete=False)

    # Random registers, deposited before PD rises (asynchronous clear) or after it (clocked clear)
    for seed, before in ((202, True), (303, False), (404, True), (505, False)):
        plan.until(aborted, 60)
        if before:
            plan.command("deposit", seed)
            plan.power_down()
        else:
            plan.power_down()
            plan.command("deposit", seed)
        plan.command("cycles", 3)
        plan.release()
        plan.stream(0, (seed % 7 - 3) * 0.25e-12)
        aborted = plan.stream(0, 0.7e-12, complete=False)

    # PD again during the wait cycles
    plan.until(aborted, 60)
    plan.power_down()
    plan.command("cycles", 2)
    plan.release()
    plan.command("cycles", 4)
    plan.power_down()
    plan.command("cycles", 2)
    plan.release()

    # Unused state codes: mid-integration, in a wait cycle and in the first reset cycle
    aborted = plan.stream(0, -0.8e-12, complete=False)
    plan.until(aborted, 30)
    plan.upset(2)
    plan.command("cycles", 2)
    plan.upset(4)
    plan.command("cycles", 6)
    plan.upset(7)
    plan.stream(0, 0.8e-12)
    aborted = plan.stream(0, -0.1e-12, complete=False)
    plan.until(aborted, 64)
    plan.upset(5)
    plan.stream(0, 0.3e-12)
    last = plan.stream(0, -0.6e-12, complete=False)

    plan.until(last, 60)
    plan.power_down()
    plan.command("cycles", 2)
    plan.finish()
    return plan


def write_inputs(folder, plan):
    """Model streams as stream_N.mem, one decision a line, and plan.txt with each stream's count."""
    counts = {}
    for number, (cycles, dc, seed) in enumerate(plan.streams, start=1):
        ones, _, decisions, _ = convert(PARAMETERS, dc, cycles, seed=seed)
        if ones != int(decisions.sum()) or len(decisions) != cycles:
            raise BenchError(f"model stream {number}: {ones} ones against {int(decisions.sum())} in the decisions")
        (folder / f"stream_{number}.mem").write_text("".join(f"{int(d)}\n" for d in decisions))
        counts[number] = ones
    lines = []
    for verb, a, b, c in plan.lines:
        if verb == "stream":
            c = counts[a]
        lines.append(f"{verb} {int(a)} {int(b)} {int(c)}")
    (folder / "plan.txt").write_text("\n".join(lines) + "\n")


def parse_checks(text):
    """{label: (passed, note)} from the testbench's output; raises BenchError on anything unread."""
    results = {}
    done = None
    for line in text.splitlines():
        if line.startswith("CHECK"):
            match = re.fullmatch(r"CHECK (\S+) (PASS|FAIL)(?: (.*))?", line)
            if not match:
                raise BenchError(f"unread check line: {line!r}")
            label, verdict, note = match.groups()
            if label in results:
                raise BenchError(f"check {label} reported twice")
            results[label] = (verdict == "PASS", note or "")
        elif line.startswith("DONE"):
            match = re.fullmatch(r"DONE checks=(\d+) failed=(\d+)", line)
            if not match:
                raise BenchError(f"unread summary line: {line!r}")
            done = (int(match.group(1)), int(match.group(2)))
        elif line.startswith(("ERROR", "VVP ERROR")) or "error" in line.lower():
            raise BenchError(f"testbench: {line}")
    if done is None:
        raise BenchError("the testbench did not finish (no DONE line)")
    failed = sum(1 for passed, _ in results.values() if not passed)
    if done != (len(results), failed):
        raise BenchError(f"summary {done} does not match {len(results)} checks with {failed} failed")
    return results


def count_failures(results, expected):
    """Failed checks, plus expected checks that did not run and checks that no plan asked for."""
    failures = []
    for label in expected:
        if label not in results:
            failures.append(f"{label}: did not run")
        elif not results[label][0]:
            failures.append(f"{label}: {results[label][1]}")
    failures += [f"{label}: not in the plan" for label in results if label not in expected]
    return failures


def parse_reset(text):
    """Output bits still X or Z after PD, from the reset testbench's output."""
    samples = re.findall(r"^SAMPLES (\d+)$", text, re.MULTILINE)
    unknowns = re.findall(r"^RESET_UNKNOWNS (\d+)$", text, re.MULTILINE)
    if len(samples) != 1 or len(unknowns) != 1:
        raise BenchError("the reset testbench did not finish (no SAMPLES or RESET_UNKNOWNS line)")
    if int(samples[0]) == 0:
        raise BenchError("the reset testbench took no sample")
    bits = re.findall(r"^UNKNOWN (\S+)$", text, re.MULTILINE)
    if len(bits) != int(unknowns[0]):
        raise BenchError(f"{len(bits)} unknown bits listed against a count of {unknowns[0]}")
    return int(unknowns[0]), bits


def run(command, log, timeout=TIMEOUT_S):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))} timed out after {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, bench, name):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", name, str(RTL), str(bench)], folder / f"{name}_build.log")
    return run(["vvp", "-n", str(image), f"+dir={folder}"], folder / f"{name}.log")


def main():
    start = time.monotonic()
    folder = wrdata.run_dir().resolve()
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        plan = build_plan()
        write_inputs(folder, plan)
        results = parse_checks(simulate(folder, BENCH, "sigil_ctrl_tb"))
        unknowns, bits = parse_reset(simulate(folder, RESET_BENCH, "sigil_ctrl_reset_tb"))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = count_failures(results, plan.labels)
    for line in failures:
        print(f"failed: {line}")
    for bit in bits:
        print(f"unknown after PD: {bit}")
    print(f"checks run: {len(results)} of {len(plan.labels)}, {len(plan.streams)} model streams, "
          f"{time.monotonic() - start:.1f} s")
    print(wrdata.figure("failures", len(failures)))
    print(wrdata.figure("reset_unknowns", unknowns))
    print(wrdata.figure("cpu_s", wrdata.cpu_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
