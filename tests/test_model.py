import json
import math

import pytest

from pipquietclock import model
from pipquietclock.blocks import BlockError, fixed_point

TEMPS = [-40.0, 27.0, 105.0]
SUPPLIES = [1.08, 1.2, 1.32]


def parameters(r_tap=125e3, current=2.8e-6, ratio=1.0, c_s=1e-12, injection=0.0, offset=0.0, step_share=0.01645):
    """Blocks that obey the ideal equations, so that the answers are known."""
    share = lambda code: (0.753 + step_share * code) / (0.753 + step_share * 15)
    clock = 16e6
    settled = [[i, 2 * i / (c_s * clock) + injection] for i in (2.8e-6, 3.1e-6)]
    grid = [(0.3, 0.25), (0.5, 0.35), (0.8, 0.5)]
    return {
        "temps": TEMPS,
        "supplies": SUPPLIES,
        "reference": {model.tag(v): [[[r_tap * share(code)] * 3, [1.26 * r_tap * share(code)] * 3]
                                     for code in range(32)] for v in SUPPLIES},
        "bias": {model.tag(v): {str(t): [[top, current, node, current * ratio] for top, node in grid]
                                for t in TEMPS} for v in SUPPLIES},
        "amplifier": {model.tag(v): {str(t): [[c, o, 8.5e-6, offset] for c in (0.25, 0.35, 0.45)
                                              for o in (0.4, 0.6, 0.8)] for t in TEMPS} for v in SUPPLIES},
        "detector": {f"{model.tag(v)}@27.0": {"clock_hz": clock, "settled": settled} for v in SUPPLIES},
        "vco": {"1.20@27.0": [[0.5, 15e6, 30e-6, 0.6], [0.7, 32e6, 75e-6, 0.7]]},
        "filter_cap": 18e-12,
    }


def test_ideal_blocks_give_the_loop_equation():
    frequency, terms = model.Model(parameters()).frequency(15, 1.2, 27.0)
    assert frequency == pytest.approx(16e6, rel=1e-9)
    assert terms["c_s_pf"] == pytest.approx(1.0)
    assert terms["v_r_v"] == pytest.approx(0.35)


def test_injection_and_offset_enter_against_the_tap_voltage():
    frequency, _ = model.Model(parameters(injection=1e-3, offset=0.5e-3)).frequency(15, 1.2, 27.0)
    assert frequency == pytest.approx(2 * 2.8e-6 / (1e-12 * (0.35 + 0.5e-3 - 1e-3)), rel=1e-9)


def test_mirror_ratio_passes_one_for_one():
    frequency, terms = model.Model(parameters(ratio=1.2)).frequency(15, 1.2, 27.0)
    assert terms["ratio"] == pytest.approx(1.2)
    assert frequency == pytest.approx(1.2 * 16e6, rel=1e-9)


def test_frequency_falls_as_one_over_the_tap_resistance():
    fit = model.Model(parameters())
    low, _ = fit.frequency(4, 1.2, 27.0)
    assert low == pytest.approx(16e6 * (0.753 + 0.01645 * 15) / (0.753 + 0.01645 * 4), rel=1e-9)


def test_trim_code_is_nearest_16_mhz():
    assert model.Model(parameters()).trim_code() == 15
    assert model.Model(parameters(r_tap=125e3 * 1.0658)).trim_code() == 11


def test_temperature_is_quadratic_through_the_runs():
    assert model.quadratic(TEMPS, [1.0, 2.0, 5.0], 27.0) == pytest.approx(2.0)
    values = [t * t for t in TEMPS]
    assert model.quadratic(TEMPS, values, 60.0) == pytest.approx(3600.0)


def test_interpolation_extends_past_the_ends():
    points = [(0.0, 0.0), (1.0, 2.0), (2.0, 3.0)]
    assert model.interpolate(points, 0.5) == pytest.approx(1.0)
    assert model.interpolate(points, 3.0) == pytest.approx(4.0)
    assert model.interpolate(points, -1.0) == pytest.approx(-2.0)


def test_error_with_mismatch_adds_three_sigma():
    assert model.error_with_mismatch_pct(0.5, 0.12, 0.956, 0.35) == pytest.approx(
        0.5 + 3 * math.hypot(0.12, 100 * 0.956e-3 / 0.35))


def test_cycle_map_fixed_point():
    means, value = [], 0.30
    for _ in range(12):
        means.append(value)
        value = 0.9 * value + 0.1 * 0.35
    assert fixed_point(means) == pytest.approx(0.35, rel=1e-9)


def test_cycle_map_needs_movement():
    with pytest.raises(BlockError):
        fixed_point([0.35] * 10)


def test_jitter_estimate_is_positive_and_small_for_quiet_blocks():
    values = parameters()
    grid = [1e4 * 10 ** (k / 10) for k in range(41)]
    values["noise"] = {"frequency": grid, "vco_in": [40e-9] * 41, "tap": [45e-9] * 41,
                       "amplifier_in": [130e-9] * 41, "difference": [1e-12] * 41}
    jitter = model.Model(values).jitter_pct(1.2, 27.0)
    assert 0 < jitter < 1


def write(tmp_path, corner="tt"):
    (tmp_path / f"{corner}.json").write_text(json.dumps(parameters()))


def test_command_line_predicts(tmp_path, capsys):
    write(tmp_path)
    values = parameters()
    grid = [1e4 * 10 ** (k / 10) for k in range(41)]
    values["noise"] = {"frequency": grid, "vco_in": [40e-9] * 41, "tap": [45e-9] * 41,
                       "amplifier_in": [130e-9] * 41, "difference": [1e-12] * 41}
    (tmp_path / "tt.json").write_text(json.dumps(values))
    assert model.main(["--corner", "tt", "--vdd", "1.08"], root=str(tmp_path)) == 0
    assert "freq_mhz = 16.00000" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit", "--vdd", "1.2"], "unknown corner"),
    (["--corner", "tt", "--vdd", "1.4"], "outside 1.08 to 1.32"),
    (["--corner", "tt", "--vdd", "1.0"], "outside 1.08 to 1.32"),
    (["--corner", "tt", "--vdd", "1.2", "--temp", "125"], "outside -40 to 105"),
    (["--corner", "tt", "--vdd", "1.2", "--temp", "-55"], "outside -40 to 105"),
    (["--corner", "ss", "--vdd", "1.08"], "make model CORNER=ss"),
    (["--corner", "tt", "--vdd", "1.2", "--code", "32"], "code 32"),
])
def test_command_line_refuses_bad_input(tmp_path, capsys, arguments, message):
    write(tmp_path)
    assert model.main(arguments, root=str(tmp_path)) == 2
    assert message in capsys.readouterr().err


def test_command_line_refuses_a_broken_fit(tmp_path, capsys):
    (tmp_path / "tt.json").write_text("{")
    assert model.main(["--corner", "tt", "--vdd", "1.2"], root=str(tmp_path)) == 2
    assert "can't read" in capsys.readouterr().err
