import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "pqc_ctrl"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / DESIGN / "sta.tcl"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2


class FlowError(Exception):
    pass


def number(text, pattern, what):
    """The last match of pattern's one group in text, as a float."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} found")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{what} is not a number: {found[-1]!r}")
    return value


def route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its log's last count."""
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    stated = number(log, r"Number of violations = (\d+)\.?\s*$", "violation count in the route log")
    if listed != stated:
        raise FlowError(f"route report lists {listed} violations, its log states {stated:.0f}")
    return listed


def unannotated_drivers(log):
    """Drivers that the SPEF left without parasitics, less outputs that drive no net."""
    found = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", log, re.MULTILINE)
    if not found:
        raise FlowError("no annotation report found")
    names = found.group(2).split()
    if len(names) != int(found.group(1)):
        raise FlowError(f"annotation report counts {found.group(1)} drivers but lists {len(names)}")
    unconnected = set(re.findall(r"^unconnected (\S+)$", log, re.MULTILINE))
    partial = number(log, r"^Found (\d+) partially unannotated drivers", "partial annotation count")
    return [name for name in names if name not in unconnected], int(partial)


def sta_slacks(log):
    """Worst setup and hold slack in ns from one corner's STA log, after its annotation is checked."""
    missing, partial = unannotated_drivers(log)
    if missing or partial:
        raise FlowError(f"drivers without parasitics: {missing}, partly annotated: {partial}")
    setup = number(log, r"^setup_slack (\S+)$", "setup slack")
    hold = number(log, r"^hold_slack (\S+)$", "hold slack")
    return setup, hold


def design_figures(metrics):
    """Cell count and core area from the final report's metrics."""
    try:
        data = json.loads(metrics)
        return int(data["finish__design__instance__count"]), float(data["finish__design__core__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable: {error}") from None


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"work folder: {work}")

    # place and route
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"],
        work / "make.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.v", results / "6_final.spef", reports / "5_route_drc.rpt",
                 logs / "5_2_route.log", logs / "6_report.json"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # one corner a session
    setup, hold = {}, {}
    for corner, lib in CORNER_LIBS.items():
        log = run_dir / f"sta_{corner}.log"
        env = dict(os.environ, PQC_STA_LIB=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / lib),
                   PQC_STA_NETLIST=str(results / "6_final.v"), PQC_STA_SPEF=str(results / "6_final.spef"),
                   PQC_STA_SDC=str(SDC))
        run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, env)
        setup[corner], hold[corner] = sta_slacks(log.read_text())
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")

    violations = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    cells, core_area = design_figures((logs / "6_report.json").read_text())

    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
