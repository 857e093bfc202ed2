import re

import pytest

from pipquietclock import loop, post_sim, tempco, trim, trimmed
from test_model import parameters as ideal_blocks


def fake_simulator(frequency_at_code, stall_first=False, drift_per_us=0.0):
    """Stands in for ngspice: writes a clock whose frequency follows the deck's trim code.

    drift_per_us adds a share of frequency for each microsecond of the run, a loop that never settles.
    """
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
        for probe in re.findall(r"^wrdata (\S+) v\(xdut\.", text, re.M):
            with open(f"{folder}/{probe}", "w") as handle:
                handle.write(f"0 0.35\n{stop / 2:.12e} 0.35\n{stop:.12e} 0.35\n")

        # the logic: EN's last fall stops the ring after READY falls and the gate closes
        en = re.search(r"^ven \S+ 0 pwl\(([^)]*)\)", text, re.M).group(1).split()
        en_levels = [(float(t), float(v)) for t, v in zip(en[::2], en[1::2])]
        en_fall = en_levels[-1][0] if en_levels[-1][1] == 0 else None
        ring_stop = stop if en_fall is None else en_fall + 0.25e-6
        ready_rise, gate_close = loop.ENABLE + 16.2e-6, (stop if en_fall is None else en_fall + 0.2e-6)
        clock = []
        time, high = 0.0, False
        while time < stop:
            period = 1.0 / (frequency_at_code(code_at(time)) * (1 + drift_per_us * time * 1e6))
            running = time < ring_stop or high
            clock += [(time, 1.2 if high else 0.0)]
            time += 0.02 * period
            clock += [(time, 0.0 if high or not running else 1.2)]
            high = not high and running
            time += 0.48 * period
        # whole clock pulses that start while the gate is open
        gated, inside = [], False
        for (time, level), (_, previous) in zip(clock, [(0, 0.0)] + clock):
            if level > previous:
                inside = ready_rise < time < gate_close
            gated.append((time, level if inside else 0.0))
        ready = [(0, 0), (ready_rise, 0), (ready_rise + 1e-10, 1.2)]
        if en_fall is not None:
            ready += [(en_fall + 0.15e-6, 1.2), (en_fall + 0.15e-6 + 1e-10, 0)]
        ready.append((stop, ready[-1][1]))
        for vector, points in (("v(ready)", ready), ("v(clk_gated)", gated)):
            match = re.search(rf"^wrdata (\S+) {re.escape(vector)}$", text, re.M)
            if match:
                with open(f"{folder}/{match.group(1)}", "w") as handle:
                    handle.writelines(f"{t:.12e} {v}\n" for t, v in points)
        with open(f"{folder}/{waveform}", "w") as handle:
            handle.writelines(f"{t:.12e} {v}\n" for t, v in clock)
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
    # blocks that obey the ideal equations stand in for the model's block runs
    monkeypatch.setattr(trimmed, "fit", lambda *args, **keywords: ideal_blocks())
    return tmp_path


def figures_of(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


def test_search_and_phases_of_a_slow_corner(bench_env, monkeypatch, capsys):
    # 12% slow at code 15, so the search must go down to a lower code
    base = 16e6 * 0.88 * trim.resistance_share(15)
    simulate, calls = fake_simulator(lambda code: base / trim.resistance_share(code))
    monkeypatch.setattr(loop, "simulate", simulate)
    assert trimmed.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert int(figures["code"]) == trim.code_for_frequency(15, 16e6 * 0.88)
    assert float(figures["search_freq_mhz"]) == pytest.approx(16 * 0.88, rel=1e-3)
    assert float(figures["freq_error_pct"]) < 1.0
    assert float(figures["supply_shift_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(50.0, abs=0.5)
    assert float(figures["lock_us"]) < 0.5
    assert float(figures["settle_step_pct"]) < 1e-3
    assert float(figures["vr_v"]) == pytest.approx(0.35)
    # four codes toward the centre
    assert int(figures["step_code"]) == int(figures["code"]) + 4
    # READY after lock, whole pulses on the gated clock, the ring stopped after the gate closed
    assert float(figures["ready_after_lock_us"]) > 15
    assert float(figures["gated_min_pulse_ns"]) > 20
    assert float(figures["gate_to_stop_ns"]) > 0
    assert "model_error_pct" in figures
    assert calls == ["search_code15", "phased"]


def test_ripple_phases_run_the_search_lock_and_burst_alone(bench_env, monkeypatch, capsys):
    simulate, calls = fake_simulator(lambda code: 16e6 / trim.resistance_share(code) * trim.resistance_share(15))
    monkeypatch.setattr(loop, "simulate", simulate)
    assert trimmed.main(["--phases", "ripple"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert int(figures["code"]) == 15
    assert float(figures["freq_mhz_108"]) == pytest.approx(16.0, rel=1e-4)
    assert float(figures["ripple_pp_pct"]) < 0.01
    assert "overshoot_pct" not in figures
    assert calls == ["search_code15", "ripple"]


def test_reenable_phases_lock_twice_with_en_toggled(bench_env, monkeypatch, capsys):
    simulate, calls = fake_simulator(lambda code: 16e6)
    decks = []
    monkeypatch.setattr(loop, "simulate", lambda folder, name, text: decks.append(text) or simulate(folder, name, text))
    assert trimmed.main(["--phases", "reenable"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert {"lock_first_us", "lock_again_us", "start_excursion_first_pct", "start_excursion_again_pct"} <= set(figures)
    assert calls == ["search_code15", "reenable"]
    # EN is high from power-up, falls at the end of the first lock and rises 1 us later
    en = re.search(r"^ven en_drive 0 pwl\(([^)]*)\)", decks[-1], re.M).group(1).split()
    levels = [(float(t), float(v)) for t, v in zip(en[::2], en[1::2])]
    edges = [t for (t, v), (_, w) in zip(levels, levels[1:]) if v != w]
    assert edges == pytest.approx([trimmed.LOCK_END, trimmed.LOCK_END + 1e-6])


def test_a_stalled_run_is_repeated_at_the_next_attempt(bench_env, monkeypatch, capsys):
    simulate, calls = fake_simulator(lambda code: 16e6 / trim.resistance_share(code), stall_first=True)
    monkeypatch.setattr(loop, "simulate", simulate)
    assert trimmed.main() == 0
    assert calls[:2] == ["search_code15", "search_code15_retry1"]
    assert "run again" in capsys.readouterr().out


def test_a_loop_still_moving_fails_the_settling_check(bench_env, monkeypatch, capsys):
    # 0.1% a microsecond moves a window 0.075% from the half microsecond before it
    simulate, _ = fake_simulator(lambda code: 16e6 / trim.resistance_share(code), drift_per_us=1e-3)
    monkeypatch.setattr(loop, "simulate", simulate)
    assert trimmed.main() == 1
    out = capsys.readouterr().out
    assert "settling:" in out
    assert 0.05 < float(figures_of(out)["settle_120_pct"]) < 0.1


def test_tempco_reads_three_supplies(bench_env, monkeypatch, capsys):
    # 2% fast at its code, whatever the code
    simulate, calls = fake_simulator(lambda code: 16e6 * 1.02)
    monkeypatch.setattr(loop, "simulate", simulate)
    assert tempco.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["freq_error_pct"]) == pytest.approx(2.0, abs=0.01)
    assert {"freq_mhz_108", "freq_mhz_120", "freq_mhz_132"} <= set(figures)
    assert calls == ["search_code15", "supplies"]


def test_the_search_window_has_its_own_settling_limit(capsys):
    assert not loop.unsettled([0.01], 0.15)
    assert loop.unsettled([0.01], 0.25)
    assert "search window" in capsys.readouterr().out
    # a measured window keeps the tighter limit whatever the search does
    assert loop.unsettled([0.03], 0.0)


def write_clock(path, frequency_at, stop, vdd=1.2):
    """A square clock whose frequency follows frequency_at(time)."""
    with open(path, "w") as handle:
        time, high = 0.0, False
        while time < stop:
            period = 1.0 / frequency_at(time)
            handle.write(f"{time:.12e} {vdd if high else 0.0}\n")
            time += 0.02 * period
            handle.write(f"{time:.12e} {0.0 if high else vdd}\n")
            high = not high
            time += 0.48 * period


def test_sim_bench_prints_its_window_drift(bench_env, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_clock(bench_env / "clk_out.txt", lambda time: 16.01e6, 10e-6)
    assert post_sim.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["freq_mhz"]) == pytest.approx(16.01, rel=1e-6)
    assert float(figures["settle_sim_pct"]) < 1e-6


def test_sim_bench_reports_a_window_still_moving(bench_env, monkeypatch, capsys):
    # 0.05% a microsecond moves the last window about 0.045% from the one before it; the row
    # sim_settling fails on the printed drift, while the frequency stays a figure for the other rows
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_clock(bench_env / "clk_out.txt", lambda time: 16e6 * (1 + 5e-4 * time * 1e6), 10e-6)
    assert post_sim.main() == 0
    out = capsys.readouterr().out
    assert "freq_mhz" in figures_of(out)
    assert "settling:" in out
    assert 0.03 < float(figures_of(out)["settle_sim_pct"]) < 0.06
