from pathlib import Path

import pytest

from tresdac import logic_bench
from tresdac.logic_bench import BenchError, read_figures

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_good_printout():
    text = case("logic_bench_good.txt")
    assert read_figures(text, ["failures", "vectors"]) == {"failures": 1, "vectors": 289}
    assert logic_bench.reports(text) == [
        "fail: walk index 1: sel 0000000000000000001, expected 0000000000000000010",
        "fail: walk index 1: OUTP 4.0000 uA, expected 8.0000 uA",
    ]


def test_good_reset_printout():
    text = case("logic_reset_good.txt")
    assert read_figures(text, ["reset_checks", "reset_unknowns"]) == {"reset_checks": 1539, "reset_unknowns": 19}
    assert len(logic_bench.reports(text)) == 1


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="no 'vectors = N' line"):
        read_figures(case("logic_bench_no_vectors.txt"), ["failures", "vectors"])


def test_longer_name_is_not_the_figure():
    with pytest.raises(BenchError, match="no 'reset_unknowns = N' line"):
        read_figures(case("logic_reset_view_only.txt"), ["reset_unknowns"])


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="unreadable figure line 'failures = 1O'"):
        read_figures(case("logic_bench_garbled.txt"), ["failures", "vectors"])


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="2 lines give failures"):
        read_figures(case("logic_bench_twice.txt"), ["failures"])


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main([str(tmp_path / "run")]) != 0
    assert "iverilog is not on the PATH" in capsys.readouterr().err


def test_failed_compile_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog exited"):
        logic_bench.simulate("broken", [CASES / "logic_broken_tb.sv"], tmp_path)


def test_stopped_run_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        logic_bench.simulate("fatal", [CASES / "logic_fatal_tb.sv"], tmp_path)


def test_endless_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "TIMEOUT", 1)
    with pytest.raises(BenchError, match="vvp ran past 1 s"):
        logic_bench.simulate("endless", [CASES / "logic_endless_tb.sv"], tmp_path)
