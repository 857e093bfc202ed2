"""Error after trim with mismatch, from a sign-off run's spec folder.

usage: python3 tools/mismatch_error.py SPEC_FOLDER "run description" > doc/mismatch-error.md
"""
import csv
import math
import os
import sys

from run_logs import CORNERS, InputError, figure

LIMIT_PCT = 3.0


def read_rows(spec):
    """Figures of the values table by row and place."""
    path = os.path.join(spec, "values.csv")
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise InputError(f"no values table {path}") from error
    rows = {}
    with handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return rows


def sigma(rows, row, corner):
    for where, value in rows.get(row, {}).items():
        if where.startswith(f"{corner}, sigma of"):
            return value
    raise InputError(f"no sigma of {row} at {corner} in the values table")


def reference_voltage(spec, corner):
    return figure(spec, "trimmed", corner, "vr_v", "command.log")


def offset_share_pct(offset_sigma_mv, vr_v):
    return 100.0 * offset_sigma_mv * 1e-3 / vr_v


def combined_3sigma_pct(mirror_sigma_pct, offset_sigma_mv, vr_v):
    """Three sigma of the two independent mismatch terms, in percent of f."""
    return 3.0 * math.hypot(mirror_sigma_pct, offset_share_pct(offset_sigma_mv, vr_v))


def table(spec):
    rows = read_rows(spec)
    mirror = max(sigma(rows, "mirror_ratio_sigma", corner) for corner in ("tt", "ss_cold"))
    offset = sigma(rows, "ota_offset_sigma", "tt")
    lines = []
    for corner in CORNERS:
        try:
            error = rows["locked_frequency"][corner]
        except KeyError as missing:
            raise InputError(f"no locked_frequency at {corner}") from missing
        vr = reference_voltage(spec, corner)
        spread = combined_3sigma_pct(mirror, offset, vr)
        lines.append((corner, error, vr, offset_share_pct(offset, vr), spread, error + spread))
    return mirror, offset, lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    spec, run = argv[1], argv[2]
    try:
        mirror, offset, lines = table(spec)
    except InputError as error:
        print(f"mismatch_error: {error}", file=sys.stderr)
        return 1
    print("# Error after trim with mismatch")
    print()
    print(f"Written by tools/mismatch_error.py from the {run}. It is a calculation from block "
          "samples, not a loop run: no loop was simulated with mismatch.")
    print()
    print("The trim is one code per process corner, so the local mismatch of the mirror ratio "
          "I_SC/I_R and the amplifier's input offset stay on every part. The mirror ratio moves f one "
          "for one, and an offset V_os moves it by V_os / V_R, where V_R is the tap voltage at the "
          "trimmed code. The two are independent, so their sigmas add in quadrature, and three of "
          "them are added to the corner's worst error of the transistor loop.")
    print()
    print(f"The mirror sigma is the larger of the mirror_mc bench's two sample sets (tt and ss_cold, "
          f"40 samples each): {mirror:.3f}%. The offset sigma comes from the 40 samples of the ota_dc "
          f"bench at tt ({offset:.3f} mV, extracted amplifier), the only corner at which the offset is "
          "sampled, and is applied at every corner. C_S against R has no block samples yet and is "
          "left out.")
    print()
    print("| Corner | Worst error, loop (%) | V_R (V) | Offset sigma (% of f) | 3 sigma of mismatch (%) "
          f"| Error with mismatch (%) | Limit (%) |")
    print("|---|---|---|---|---|---|---|")
    for corner, error, vr, offset_pct, spread, total in lines:
        print(f"| {corner} | {error:.3f} | {vr:.4f} | {offset_pct:.3f} | {spread:.3f} | {total:.3f} "
              f"| {LIMIT_PCT:g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
