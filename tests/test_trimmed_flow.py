import re

import pytest

from pipquietclock import trim, trimmed


def fake_simulator(frequency_at_code, stall_first=False):
    """Stands in for ngspice: writes a clock whose frequency follows the deck's trim code."""
    calls = []

    def simulate(folder, name, text):
        calls.append(name)
        stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1))
        waveform = re.search(r"^wrdata (\S+)", text, re.M).group(1)
        codes = []
        for bit in range(5):
            levels = re.search(rf"^vtrim{bit} \S+ 0 pwl\(([^)]*)\)", text, re.M).group(1).split()
            codes.append([(float(t), float(v) > 0.5) for t, v in zip(levels[::2], levels[1::2])])

        def code_at(time):
            value = 0
            for bit, points in enumerate(codes):
                level = points[0][1]
                for point_time, point_level in points:
                    if point_time <= time:
                        level = point_level
                value |= level << bit
            return value

        if stall_first and len(calls) == 1:
            with open(f"{folder}/{name}.log", "w") as handle:
                handle.write("doAnalyses: TRAN:  Timestep too small\n")
            return 1, True, [], f"{folder}/{name}.log"
        with open(f"{folder}/{waveform}", "w") as handle:
            time, high = 0.0, False
            while time < stop:
                period = 1.0 / frequency_at_code(code_at(time))
                handle.write(f"{time:.12e} {1.2 if high else 0.0}\n")
                time += 0.02 * period
                handle.write(f"{time:.12e} {0.0 if high else 1.2}\n")
                high = not high
                time += 0.48 * period
        with open(f"{folder}/{name}.log", "w") as handle:
            handle.write("ok\n")
        return 0, False, [], f"{folder}/{name}.log"

    return simulate, calls


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40",
                       "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                       "PDK_ROOT": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    return tmp_path


def test_search_and_phases_of_a_slow_corner(bench_env, monkeypatch, capsys):
    # 12% slow at code 15, so the search must go down to a lower code
    base = 16e6 * 0.88 * trim.resistance_share(15)
    simulate, calls = fake_simulator(lambda code: base / trim.resistance_share(code))
    monkeypatch.setattr(trimmed, "simulate", simulate)
    assert trimmed.main() == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert int(figures["code"]) == trim.code_for_frequency(15, 16e6 * 0.88)
    assert int(figures["search_runs"]) <= trimmed.SEARCH_RUNS
    assert float(figures["freq_error_pct"]) < 1.0
    assert float(figures["supply_shift_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(50.0, abs=0.5)
    assert float(figures["lock_us"]) < 0.5
    assert calls[-1] == "phased"


def test_a_stalled_run_is_repeated_once_at_a_finer_step(bench_env, monkeypatch, capsys):
    simulate, calls = fake_simulator(lambda code: 16e6 / trim.resistance_share(code), stall_first=True)
    monkeypatch.setattr(trimmed, "simulate", simulate)
    assert trimmed.main() == 0
    assert calls[:2] == ["search1_code15", "search1_code15_retry1"]
    assert "run again" in capsys.readouterr().out
