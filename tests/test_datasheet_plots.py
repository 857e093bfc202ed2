import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots as plots  # noqa: E402

from pipquietclock import measure  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"


def tempco_spec(root, codes=(15, 15, 15)):
    """A spec folder with the trimmed log at tt and the two tempco logs."""
    logs = {"trimmed/tt": "trimmed_tt.log", "tempco/tt_temp_-40": "tempco_-40.log",
            "tempco/tt_temp_105.0": "tempco_105.log"}
    for (folder, case), code in zip(logs.items(), codes):
        (root / folder).mkdir(parents=True)
        text = (CASES / case).read_text().replace("code = 15\n", f"code = {code}\n")
        (root / folder / "command.log").write_text(text)
    return root


def flat_model(path, conditions):
    return [16.0] * len(conditions)


# one line of each name
def test_log_value_read():
    values = plots.log_values(CASES / "tempco_-40.log", ["freq_mhz_108", "code"])
    assert values == {"freq_mhz_108": 15.912, "code": 15.0}


def test_prefixed_names_are_not_counted():
    values = plots.log_values(CASES / "trimmed_tt.log", ["freq_mhz_120", "code"])
    assert values["freq_mhz_120"] == 16.033
    assert values["code"] == 15.0


def test_repeated_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("lock_us = 6.4\nlock_us = 6.5\n")
    with pytest.raises(plots.DataError, match=r"command.log holds 2 lines of lock_us, not one"):
        plots.log_values(path, ["lock_us"])


def test_absent_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("lock: the frequency was still outside 1% of its final value\n")
    with pytest.raises(plots.DataError, match="holds 0 lines of lock_us"):
        plots.log_values(path, ["lock_us"])


@pytest.mark.parametrize("value", ["6.4 us", "nan", ""])
def test_value_that_is_not_a_number_fails(tmp_path, value):
    path = tmp_path / "command.log"
    path.write_text(f"lock_us = {value}\n")
    with pytest.raises(plots.DataError, match="lock_us"):
        plots.log_values(path, ["lock_us"])


def test_run_at_another_temperature_fails():
    with pytest.raises(plots.DataError, match="run at -40 C, not 105 C"):
        plots.bench_log(CASES / "tempco_-40.log", ["freq_mhz_120"], 105.0)


# missing inputs
def test_missing_log_is_named(tmp_path):
    with pytest.raises(plots.DataError, match=r"can't read .*nothing\.log"):
        plots.log_values(tmp_path / "nothing.log", ["code"])


def test_missing_parameters_are_named(tmp_path):
    with pytest.raises(plots.DataError, match=r"can't read .*parameters\.json"):
        plots.model_mhz(str(tmp_path / "parameters.json"), [(15, 1.2, 27.0)])


def test_parameters_without_fit_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{}\n")
    with pytest.raises(plots.DataError, match="does not give the model's frequency"):
        plots.model_mhz(str(path), [(15, 1.2, 27.0)])


def test_missing_waveform_is_named(tmp_path):
    with pytest.raises(plots.DataError, match=r"phased\.txt"):
        plots.rising_edges(str(tmp_path / "phased.txt"), 1.2)


def test_short_waveform_fails(tmp_path):
    path = tmp_path / "phased.txt"
    path.write_text("".join(f"{index * 1e-9:e} {0.6 * (index % 2)}\n" for index in range(10)))
    with pytest.raises(plots.DataError, match=r"phased\.txt ends at .* before 20 us"):
        plots.rising_edges(str(path), 1.2, 20e-6)


def test_missing_tempco_run_stops_the_figure(tmp_path, capsys, monkeypatch):
    spec = tempco_spec(tmp_path / "spec")
    shutil.rmtree(spec / "tempco" / "tt_temp_105.0")
    monkeypatch.setattr(plots, "model_mhz", flat_model)
    out = tmp_path / "out"
    assert plots.main([str(spec), "test", str(out), "--only", "freq_temperature"]) == 1
    assert "tempco/tt_temp_105/command.log" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_figure_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main([str(tmp_path), "test", str(tmp_path / "out"), "--only", "phase_noise"])
    assert stop.value.code == 2


# loop points against temperature
def test_tempco_points_by_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "model_mhz", flat_model)
    data = plots.freq_temperature_data(str(tempco_spec(tmp_path)))
    assert data["points"][1.08] == [(-40.0, 15.912), (27.0, 16.041), (105.0, 16.133)]
    assert data["points"][1.32] == [(-40.0, 15.901), (27.0, 16.03), (105.0, 16.12)]
    assert data["loop_code"] == 15


def test_tempco_runs_at_another_code_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "model_mhz", flat_model)
    with pytest.raises(plots.DataError, match=r"codes \[15, 16\]"):
        plots.freq_temperature_data(str(tempco_spec(tmp_path, codes=(15, 16, 15))))


# period deviation
def test_period_deviation_from_mean():
    nanoseconds = [-62.5, 0.0, 62.5, 125.5, 187.5, 250.0, 313.0]
    rising = [value * 1e-9 for value in nanoseconds]
    deviations = plots.period_deviation(rising, 0.0, 260e-9)
    assert [time for time, _ in deviations] == pytest.approx([62.5e-9, 125.5e-9, 187.5e-9, 250e-9])
    assert [value for _, value in deviations] == pytest.approx([0.0, 0.8, -0.8, 0.0])


def test_period_deviation_spread_matches_the_bench():
    rising, time = [], 0.0
    for index in range(40):
        rising.append(time)
        time += 62.5e-9 * (1 + 0.002 * ((index * 7) % 5 - 2))
    deviations = [value for _, value in plots.period_deviation(rising, 0.3e-6, 2.2e-6)]
    assert max(deviations) - min(deviations) == pytest.approx(
        measure.period_deviation_pp(rising, 0.3e-6, 2.2e-6))
    assert sum(deviations) == pytest.approx(0.0, abs=1e-9)


def test_period_deviation_needs_periods():
    with pytest.raises(measure.MeasurementError):
        plots.period_deviation([0.0, 62.5e-9, 125e-9], 0.0, 100e-9)


# amplifier Gm
def gm_rows(sweeps):
    return "".join(f" {sweep:e}  {8.7 - sweep ** 2:e} {sweep:e} {sweep * 1e3:e} \n" for sweep in sweeps)


def test_gm_kept_within_the_view(tmp_path):
    path = tmp_path / "gm_vid.txt"
    path.write_text(gm_rows([-0.12, -0.1, -0.05, 0.0, 0.05, 0.1, 0.12]))
    points = plots.read_gm(str(path))
    assert [vid for vid, _ in points] == pytest.approx([-100, -50, 0, 50, 100])
    assert points[2][1] == pytest.approx(8.7)


def test_gm_with_three_columns_fails(tmp_path):
    path = tmp_path / "gm_vid.txt"
    path.write_text(gm_rows([-0.1, 0.0]) + "0.1 8.7 0.1\n")
    with pytest.raises(plots.DataError, match=r"gm_vid\.txt:3: expected four columns, got 3"):
        plots.read_gm(str(path))


def test_gm_with_differing_sweeps_fails(tmp_path):
    path = tmp_path / "gm_vid.txt"
    path.write_text("0.0 8.7 0.001 0.0\n")
    with pytest.raises(plots.DataError, match="sweep columns differ"):
        plots.read_gm(str(path))
