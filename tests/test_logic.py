import pytest

from pipquietclock import logic

BENCH_FIGURES = logic.BENCHES["logic_bench"].figures
RESET_FIGURES = logic.BENCHES["reset_test"].figures

PASSING = """edges = 100117
ready_rises = 161
stops_after_ready = 103
en_falls_gate_open = 70
checks = 773895
failures = 0
"""

FAILING = """fail at 27523.712 ns: ready rose after 255 enabled edges
fail at 27523.912 ns: ready is 1, the model has 0 after 255 enabled edges
edges = 100080
ready_rises = 161
stops_after_ready = 103
en_falls_gate_open = 70
checks = 773256
failures = 646
"""


def test_a_passing_bench_gives_its_figures():
    figures, details = logic.parse(PASSING, BENCH_FIGURES, "fail at ")
    assert figures["checks"] == 773895
    assert figures["failures"] == 0
    assert details == []
    logic.judge(figures, details, "checks", "failures")


def test_failure_lines_are_kept_and_the_count_is_the_printed_one():
    figures, details = logic.parse(FAILING, BENCH_FIGURES, "fail at ")
    assert figures["failures"] == 646
    assert len(details) == 2
    logic.judge(figures, details, "checks", "failures")


def test_reset_output_with_unknowns():
    text = ("unknown output at 1000.100 ns, en 0 at start, enable low, clock stopped: run_en 0 ready x clk_gated 0\n"
            "reset_samples = 3613\nreset_edges = 3602\nunknown_outputs = 1\n")
    figures, details = logic.parse(text, RESET_FIGURES, "unknown output at ")
    assert figures["unknown_outputs"] == 1
    logic.judge(figures, details, "reset_samples", "unknown_outputs")


@pytest.mark.parametrize("text", [
    PASSING + "tb.sv:12: $finish called at 5 (1s)\n",
    PASSING + "failures = -1\n",
    PASSING.replace("failures = 0", "failures = 0.0"),
    PASSING.replace("failures = 0", "failures = x"),
    "ERROR: tb.sv:3: unknown module\n" + PASSING,
])
def test_a_stray_or_malformed_line_is_an_error(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, BENCH_FIGURES, "fail at ")


def test_a_missing_or_repeated_figure_is_an_error():
    with pytest.raises(logic.BenchError, match="failures"):
        logic.parse(PASSING.replace("failures = 0\n", ""), BENCH_FIGURES, "fail at ")
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse(PASSING + "checks = 1\n", BENCH_FIGURES, "fail at ")
    with pytest.raises(logic.BenchError, match="unexpected"):
        logic.parse(PASSING + "unknown_outputs = 0\n", BENCH_FIGURES, "fail at ")


def test_no_checks_or_a_count_without_details_is_an_error():
    figures, details = logic.parse(PASSING.replace("checks = 773895", "checks = 0"), BENCH_FIGURES, "fail at ")
    with pytest.raises(logic.BenchError, match="nothing was checked"):
        logic.judge(figures, details, "checks", "failures")
    figures, details = logic.parse(PASSING.replace("failures = 0", "failures = 3"), BENCH_FIGURES, "fail at ")
    with pytest.raises(logic.BenchError, match="no detail"):
        logic.judge(figures, details, "checks", "failures")
    figures, details = logic.parse("fail at 1.000 ns: x\n" + PASSING, BENCH_FIGURES, "fail at ")
    with pytest.raises(logic.BenchError, match="detail lines"):
        logic.judge(figures, details, "checks", "failures")


def test_a_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic.main(tmp_path / "run") == 1
    printed = capsys.readouterr().out
    assert "iverilog is not on PATH" in printed
    assert " = " not in printed


def test_a_missing_source_prints_no_figure(tmp_path, capsys):
    assert logic.main(tmp_path / "run", tmp_path) == 1
    printed = capsys.readouterr().out
    assert "is missing" in printed
    assert " = " not in printed
