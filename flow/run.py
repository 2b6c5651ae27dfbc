#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
DESIGN = "sigil_ctrl"
PLATFORM = "sky130hd"

# ss at 1.60 V and ff at 1.95 V are the kit's nearest views outside DVDD (1.62 to 1.98 V), so
# they bound it; the kit has each at -40 and 100 C, and all four are timed.
CORNERS = ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]

FIGURE = re.compile(r"^(corner_\w+) = (\S+)$", re.MULTILINE)


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.exit(f"flow: {message}")


def run(command, log, env):
    with open(log, "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if code != 0:
        fail(f"{command[0]} exited with {code}, see {log}", log)


def route_drc_count(reports, logs):
    # The router rewrites its report after its last pass, one "violation type" line for each.
    # Its own count in the stage metrics must be there too; the larger of the two is taken.
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.exists() or not metrics.exists():
        fail(f"no routing DRC report or metrics in {reports} and {logs}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(counted, int):
        fail(f"no detailedroute__route__drc_errors in {metrics}")
    return max(listed, counted)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    work = Path(target).resolve()
    # Build products stay out of the tracked tree; build/ is ignored by git.
    root = FLOW.parent
    if work.is_relative_to(root) and not work.is_relative_to(root / "build"):
        fail(f"{work} lies in the repository; give a folder under build/ or outside it")
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"

    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    # abc makes its scratch folder under TMPDIR, so it is pinned to the local /tmp
    env["TMPDIR"] = "/tmp"
    flow_home = env.get("FLOW_HOME")
    pdk_root = env.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        fail("FLOW_HOME and PDK_ROOT must be set")

    # RTL TO ROUTED BLOCK
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={env['NUM_CORES']}", "finish"], work / "orfs.log", env)

    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            fail(f"the flow left no {name} in {results}")

    # SIGN-OFF TIMING, ONE CORNER A SESSION
    liberty = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    figures = {}
    for corner in CORNERS:
        env_sta = dict(env, SIGIL_LIBERTY=str(liberty / f"sky130_fd_sc_hd__{corner}.lib"),
                       SIGIL_RESULTS=str(results), SIGIL_SDC=str(FLOW / "sigil_ctrl.sdc"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "sta.tcl")], log, env_sta)
        found = dict(FIGURE.findall(log.read_text()))
        for name in ("corner_setup_slack_ns", "corner_hold_slack_ns", "corner_antenna_nets"):
            try:
                value = float(found[name])
            except (KeyError, ValueError):
                fail(f"{name} not read at {corner}, see {log}", log)
            # OpenSTA reports an unconstrained design as a slack of 1e30
            if abs(value) > 1e6:
                fail(f"{name} = {value} at {corner}: nothing is timed", log)
            figures[(corner, name)] = value
        print(f"{corner}: setup slack {figures[(corner, 'corner_setup_slack_ns')]:.3f} ns, "
              f"hold slack {figures[(corner, 'corner_hold_slack_ns')]:.3f} ns", file=sys.stderr)

    setup = min(figures[(corner, "corner_setup_slack_ns")] for corner in CORNERS)
    hold = min(figures[(corner, "corner_hold_slack_ns")] for corner in CORNERS)
    antenna = max(figures[(corner, "corner_antenna_nets")] for corner in CORNERS)
    violations = route_drc_count(reports, logs) + int(antenna)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")


if __name__ == "__main__":
    main()
