"""Error after trim with mismatch, from a sign-off run's spec folder.

usage: python3 tools/mismatch_error.py SPEC_FOLDER "run description" > doc/mismatch-error.md
"""
import csv
import os
import sys

from run_logs import CORNERS, InputError, figure

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from pipquietclock.model import error_with_mismatch_pct  # noqa: E402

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


def combined_3sigma_pct(mirror_sigma_pct, offset_sigma_mv, vr_v, rc_sigma_pct=0.0):
    """Three sigma of the independent mismatch terms, in percent of f, as the model adds them."""
    return error_with_mismatch_pct(0.0, mirror_sigma_pct, offset_sigma_mv, vr_v, rc_sigma_pct)


def table(spec):
    rows = read_rows(spec)
    mirror = max(sigma(rows, "mirror_ratio_sigma", corner) for corner in ("tt", "ss_cold"))
    offset = sigma(rows, "ota_offset_sigma", "tt")
    rc = max(sigma(rows, "rc_sigma", corner) for corner in ("tt", "ss_cold"))
    lines = []
    for corner in CORNERS:
        try:
            error = rows["locked_frequency"][corner]
        except KeyError as missing:
            raise InputError(f"no locked_frequency at {corner}") from missing
        vr = reference_voltage(spec, corner)
        spread = combined_3sigma_pct(mirror, offset, vr, rc)
        lines.append((corner, error, vr, offset_share_pct(offset, vr), spread,
                      error_with_mismatch_pct(error, mirror, offset, vr, rc)))
    return mirror, offset, rc, lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    spec, run = argv[1], argv[2]
    try:
        mirror, offset, rc, lines = table(spec)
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
          "trimmed code. The product of the tap resistance and C_S moves it one for one as well. The "
          "three are independent, so their sigmas add in quadrature, and three of them are added to "
          "the corner's worst error of the transistor loop (error_with_mismatch_pct in "
          "pipquietclock/model.py).")
    print()
    print(f"The mirror sigma is the larger of the mirror_mc bench's two sample sets (tt and ss_cold, "
          f"40 samples each): {mirror:.3f}%. The offset sigma comes from the 40 samples of the ota_dc "
          f"bench at tt ({offset:.3f} mV, extracted amplifier), the only corner at which the offset is "
          f"sampled, and is applied at every corner. The sigma of R_tap C_S is the larger of the rc_mc "
          f"bench's two sample sets (tt and ss_cold, 40 samples each): {rc:.3f}%.")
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
