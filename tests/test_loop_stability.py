import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loop_stability  # noqa: E402


def test_crossover_of_the_integrator_and_its_lags():
    # 80 MHz/V on 16 MHz is 5 /V; 5 x 0.4 V x 10 uS / 10 pF = 2 Mrad/s
    crossover, lags = loop_stability.margin(80.0, 0.4, 10.0, 45.0, 100.0, 1.0)
    assert crossover == pytest.approx(2e6)
    # a 45 degree lag at 1 Mrad/s is a pole at 1 Mrad/s
    assert lags[0] == pytest.approx(math.degrees(math.atan(2.0)))
    c2 = loop_stability.C2_SHARE * 10e-12 + loop_stability.C2_WIRE
    assert lags[1] == pytest.approx(math.degrees(math.atan(2e6 * 100e3 * c2)))
    assert lags[2] == pytest.approx(math.degrees(2e6 / 16e6))


def write_logs(folder, skip=None):
    logs = {
        ("vco", "run.log"): "kvco_mhz_per_v = 80\n",
        ("ota_bias", "run.log"): "gm_us = 10\nlag_1mrad_deg = 10\n",
        ("filter", "run.log"): "rz_kohm = 125\ntau_zero_us = 1.25\n",
        ("trimmed", "command.log"): "vr_v = 0.35\novershoot_pct = 5.0\n",
    }
    for corner in loop_stability.CORNERS:
        for (bench, name), text in logs.items():
            if (bench, corner) == skip:
                continue
            path = folder / bench / corner
            path.mkdir(parents=True, exist_ok=True)
            (path / name).write_text(text)


def test_table_reads_every_corner(tmp_path):
    write_logs(tmp_path)
    lines = loop_stability.table(str(tmp_path))
    assert [line[0] for line in lines] == list(loop_stability.CORNERS)
    assert all(line[4] == 5.0 for line in lines)


def test_a_missing_log_or_a_repeated_figure_fails(tmp_path):
    write_logs(tmp_path, skip=("filter", "ff"))
    with pytest.raises(loop_stability.InputError):
        loop_stability.table(str(tmp_path))
    path = tmp_path / "filter" / "ff"
    path.mkdir(parents=True)
    (path / "run.log").write_text("rz_kohm = 125\nrz_kohm = 126\ntau_zero_us = 1.25\n")
    with pytest.raises(loop_stability.InputError):
        loop_stability.table(str(tmp_path))
