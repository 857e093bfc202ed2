"""Pass or fail one step of make layout from the report it left."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


def klayout_drc(run_dir):
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if not reports:
        return False, f"no KLayout DRC report in {run_dir}"
    counts = {}
    for report in reports:
        root = ElementTree.parse(report).getroot()
        for item in root.iter("item"):
            rule = item.findtext("category", "").strip("'")
            counts[rule] = counts.get(rule, 0) + 1
    total = sum(counts.values())
    details = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
    return total == 0, f"KLayout DRC: {total} violations" + (f" ({details})" if details else "")


def magic_drc(report):
    text = Path(report).read_text()
    match = re.search(r"^total (\d+)$", text, re.MULTILINE)
    if not match:
        return False, f"no total in {report}"
    total = int(match.group(1))
    return total == 0, f"Magic DRC: {total} violations" + ("" if total == 0 else "\n" + text)


def lvs(report):
    text = Path(report).read_text()
    if "Final result:" not in text:
        return False, f"no final result in {report}"
    unique = "Final result: Circuits match uniquely." in text
    properties = "Property errors were found" in text
    if unique and not properties:
        return True, "LVS: circuits match uniquely"
    return False, "LVS: " + ("property errors" if unique else "circuits do not match") + f", see {report}"


def spice_number(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)F?", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"unparsed value {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def extraction(netlist):
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt pqc_ota ", text, re.MULTILINE):
        return False, f"no subcircuit in {netlist}"
    devices = len(re.findall(r"^X\S* .* sg13_lv_[pn]mos ", text, re.MULTILINE))
    capacitors = re.findall(r"^C\S* (\S+) (\S+) (\S+)", text, re.MULTILINE)
    if devices == 0 or not capacitors:
        return False, f"extraction holds {devices} devices and {len(capacitors)} capacitors"
    total = sum(spice_number(value) for _, _, value in capacitors)
    return True, (f"extraction: {devices} devices, {len(capacitors)} capacitors, "
                  f"{total * 1e15:.1f} fF in all")


def main():
    step, path = sys.argv[1], sys.argv[2]
    checks = {"klayout-drc": klayout_drc, "magic-drc": magic_drc, "lvs": lvs, "extraction": extraction}
    try:
        passed, message = checks[step](path)
    except (OSError, ElementTree.ParseError, ValueError) as error:
        passed, message = False, f"{step}: {error}"
    print(message)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
