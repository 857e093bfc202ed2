import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_table  # noqa: E402


def test_characteristics_take_every_row_and_name_the_source(tmp_path, capsys):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "locked_frequency,ss,0.54,%,schematic\n"
        'ota_offset_sigma,"tt, sigma of 40 samples",0.95,mV,configured\n'
        "jitter_stretch,ff,0.1,%,schematic\n")
    assert datasheet_table.main(["x", str(tmp_path), "test run"]) == 0
    out = capsys.readouterr().out
    assert out.count("   * - ") == len(datasheet_table.specs()) + 1
    assert "     - 0.54\n" in out
    assert "0.95 (sigma of 40 samples)" in out
    assert "     - model\n" in out
    assert "no value in this run" in out


def test_model_table_needs_one_line_of_each_figure(tmp_path, capsys):
    names = ["code = 15", "model_error_pct = 0.02"] + [f"{kind}_mhz_{vdd} = 16.0" for vdd in ("108", "120", "132")
                                                        for kind in ("freq", "model_freq")]
    for corner in datasheet_table.CORNERS:
        folder = tmp_path / "trimmed" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("\n".join(names) + "\n")
    assert datasheet_table.main(["x", "--model", str(tmp_path), "test run"]) == 0
    assert "16.0000 / 16.0000 / 16.0000" in capsys.readouterr().out
    (tmp_path / "trimmed" / "ff" / "command.log").write_text("\n".join(names[1:]) + "\n")
    assert datasheet_table.main(["x", "--model", str(tmp_path), "test run"]) == 1
