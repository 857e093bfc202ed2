import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch_error  # noqa: E402


def write_run(folder, skip_log=None):
    rows = ["row,where,value,unit,netlist"]
    for corner, error in zip(mismatch_error.CORNERS, (0.1, 0.2, 0.7, 0.1, 0.9)):
        rows.append(f"locked_frequency,{corner},{error},%,schematic")
    rows.append('ota_offset_sigma,"tt, sigma of 40 samples",0.7,mV,configured')
    rows.append('mirror_ratio_sigma,"tt, sigma of 40 samples",0.2,%,schematic')
    rows.append('mirror_ratio_sigma,"ss_cold, sigma of 40 samples",0.3,%,schematic')
    rows.append('rc_sigma,"tt, sigma of 40 samples",0.05,%,schematic')
    rows.append('rc_sigma,"ss_cold, sigma of 40 samples",0.06,%,schematic')
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    for corner in mismatch_error.CORNERS:
        if corner == skip_log:
            continue
        path = folder / "trimmed" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text("code = 15\nvr_v = 0.3500\n")


def test_three_sigma_adds_in_quadrature():
    # 0.35 mV on 0.35 V is 0.1%
    assert mismatch_error.combined_3sigma_pct(0.0, 0.35, 0.35) == pytest.approx(0.3)
    assert mismatch_error.combined_3sigma_pct(0.4, 1.05, 0.35) == pytest.approx(3 * math.hypot(0.4, 0.3))


def test_table_takes_the_larger_mirror_and_rc_sigma(tmp_path):
    write_run(tmp_path)
    mirror, offset, rc, lines = mismatch_error.table(str(tmp_path))
    assert mirror == 0.3 and offset == 0.7 and rc == 0.06
    ff_hot = dict((line[0], line) for line in lines)["ff_hot"]
    assert ff_hot[-1] == pytest.approx(0.9 + 3 * math.sqrt(0.3 ** 2 + 0.2 ** 2 + 0.06 ** 2))


def test_a_missing_log_stops_the_table(tmp_path):
    write_run(tmp_path, skip_log="ss")
    with pytest.raises(mismatch_error.InputError):
        mismatch_error.table(str(tmp_path))
    assert mismatch_error.main(["x", str(tmp_path), "run"]) == 1
