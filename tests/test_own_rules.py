import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import own_rules  # noqa: E402


def write_gds(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nfet_with_tie(tie_x):
    """An N+ active of 2 x 2 um at the origin and a p+ tie of 1 x 1 um tie_x um to its right."""
    return [
        (own_rules.ACTIV, (0, 0, 2, 2)),
        (own_rules.ACTIV, (2 + tie_x, 0, 3 + tie_x, 1)),
        (own_rules.PSD, (2 + tie_x - 0.1, -0.1, 3.1 + tie_x, 1.1)),
    ]


def test_latchup_reach_beyond_limit_is_found(tmp_path):
    results = own_rules.measure(str(write_gds(tmp_path / "far.gds", nfet_with_tie(25.0))))
    count, reach, _ = results["LU.b"]
    assert count == 1
    assert reach > 20.0


def test_latchup_reach_within_limit_passes(tmp_path):
    results = own_rules.measure(str(write_gds(tmp_path / "near.gds", nfet_with_tie(15.0))))
    count, reach, _ = results["LU.b"]
    assert count == 0
    assert 15.0 < reach < 20.0


def test_latchup_needs_a_tie(tmp_path):
    results = own_rules.measure(str(write_gds(tmp_path / "untied.gds", [(own_rules.ACTIV, (0, 0, 2, 2))])))
    assert results["LU.b"][0] == 1


def test_nwell_active_is_not_nfet(tmp_path):
    shapes = [(own_rules.ACTIV, (0, 0, 2, 2)), (own_rules.NWELL, (-1, -1, 3, 3))]
    results = own_rules.measure(str(write_gds(tmp_path / "well.gds", shapes)))
    assert results["LU.b"][0] == 0


@pytest.mark.parametrize("space, expected", [(0.22, 1), (0.25, 0)])
def test_wide_metal2_spacing(tmp_path, space, expected):
    metal = own_rules.METALS["M2"]
    shapes = [(metal, (0, 0, 5, 1)), (metal, (0, 1 + space, 5, 1.2 + space))]
    results = own_rules.measure(str(write_gds(tmp_path / "m2.gds", shapes)))
    assert results["M2.e"][0] == expected
    assert results["M2.f"][0] == 0


def test_narrow_metal1_is_not_wide(tmp_path):
    metal = own_rules.METALS["M1"]
    shapes = [(metal, (0, 0, 5, 0.3)), (metal, (0, 0.5, 5, 0.8))]
    results = own_rules.measure(str(write_gds(tmp_path / "m1.gds", shapes)))
    assert results["M1.e"][0] == 0


def test_very_wide_metal1_spacing(tmp_path):
    metal = own_rules.METALS["M1"]
    shapes = [(metal, (0, 0, 20, 12)), (metal, (0, 12.4, 20, 12.7))]
    results = own_rules.measure(str(write_gds(tmp_path / "m1f.gds", shapes)))
    assert results["M1.f"][0] == 1
    assert results["M1.e"][0] == 0


def test_amplifier_layout_passes():
    subprocess.run(["make", "-s", "gds"], cwd=ROOT, check=True)
    results = own_rules.measure(str(ROOT / "build/layout/pqc_ota.gds"), "pqc_ota")
    failed = {rule: result for rule, result in results.items() if result[0]}
    assert not failed
    assert 0 < results["LU.b"][1] <= 20.0
