"""Self-checking bench and reset test of pqc_ctrl under Icarus, run as one command bench."""
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

RTL = "rtl/pqc_ctrl.sv"

# count must not be zero, and result is the figure whose detail lines the run prints
Bench = namedtuple("Bench", "source top figures count result detail")

BENCHES = {
    "logic_bench": Bench("tests/logic/pqc_ctrl_tb.sv", "pqc_ctrl_tb",
                         ("edges", "ready_rises", "stops_after_ready", "en_falls_gate_open", "checks", "failures"),
                         "checks", "failures", "fail at "),
    "reset_test": Bench("tests/logic/pqc_ctrl_reset_tb.sv", "pqc_ctrl_reset_tb",
                        ("reset_samples", "reset_edges", "unknown_outputs"),
                        "reset_samples", "unknown_outputs", "unknown output at "),
}

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")


class BenchError(Exception):
    pass


def parse(text, expected, detail_start):
    """Figures and detail lines of one simulation's output; any other line is an error."""
    figures = {}
    details = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), int(match.group(2))
            if name not in expected:
                raise BenchError(f"unexpected figure {name!r}")
            if name in figures:
                raise BenchError(f"figure {name!r} printed twice")
            figures[name] = value
        elif line.startswith(detail_start):
            details.append(line)
        else:
            raise BenchError(f"unparsed line {line!r}")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} printed")
    return figures, details


def judge(figures, details, count, result):
    """Raise when the figures show that the run checked nothing or contradict its details."""
    if figures[count] == 0:
        raise BenchError(f"{count} is zero, so nothing was checked")
    if figures[result] == 0 and details:
        raise BenchError(f"{result} is zero but {len(details)} detail lines were printed")
    if figures[result] > 0 and not details:
        raise BenchError(f"{result} is {figures[result]} but no detail line was printed")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(name, root, folder):
    bench = BENCHES[name]
    for path in (RTL, bench.source):
        if not (root / path).is_file():
            raise BenchError(f"{root / path} is missing")
    compiled = folder / f"{name}.vvp"
    log = folder / f"{name}.log"

    command = [tool("iverilog"), "-g2012", "-s", bench.top, "-o", str(compiled), str(root / RTL), str(root / bench.source)]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0 or not compiled.is_file():
        raise BenchError(f"iverilog failed on {bench.source}, see {log}")

    run = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(run.stdout)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"vvp failed on {bench.top} (exit {run.returncode}): {run.stderr.strip()[:400]}")

    figures, details = parse(run.stdout, bench.figures, bench.detail)
    judge(figures, details, bench.count, bench.result)
    return figures, details


def main(folder=None, root=None):
    folder = Path(folder or os.environ["SIGNOFF_DIR"]).resolve()
    root = Path(root or os.getcwd()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for name in BENCHES:
        try:
            figures, details = simulate(name, root, folder)
        except BenchError as error:
            print(f"{name} did not run: {error}")
            status = 1
            continue
        for line in details:
            print(f"{name}: {line}")
        for figure, value in figures.items():
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
