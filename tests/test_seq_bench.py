"""Tests of the sequencer logic bench's log reading."""

import pathlib

import pytest

import seq_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_clean_log_reads_zero():
    text = read_case("seq_ok.log")
    assert seq_bench.run_failure(0, text) is None
    assert seq_bench.parse_figures(text) == {"failures": 0, "unknown_outputs": 0}


def test_failures_read_from_log():
    text = read_case("seq_failures.log")
    assert seq_bench.run_failure(0, text) is None
    assert seq_bench.parse_figures(text) == {"failures": 2, "unknown_outputs": 3}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="missing unknown_outputs"):
        seq_bench.parse_figures(read_case("seq_missing.log"))


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="unparsed failures"):
        seq_bench.parse_figures(read_case("seq_garbled.log"))


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        seq_bench.parse_figures(read_case("seq_ok.log") + "failures = 0\n")


def test_empty_log_fails():
    with pytest.raises(ValueError, match="missing failures unknown_outputs"):
        seq_bench.parse_figures("")


def test_timeout_fails_whatever_the_exit_code():
    text = read_case("seq_timeout.log")
    for returncode in (0, 1):
        assert seq_bench.run_failure(returncode, text).startswith("timeout")


def test_unfinished_or_failed_run_fails():
    text = read_case("seq_ok.log")
    assert "code 1" in seq_bench.run_failure(1, text)
    unfinished = "".join(line for line in text.splitlines(True) if "$finish" not in line)
    assert "$finish" in seq_bench.run_failure(0, unfinished)


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setattr(seq_bench.shutil, "which", lambda tool: None)
    assert seq_bench.main() == 1
    assert "iverilog not found" in capsys.readouterr().out


def test_bench_passes_on_the_rtl(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq_bench.main() == 0
    output = capsys.readouterr().out
    assert "failures = 0\n" in output
    assert "unknown_outputs = 0\n" in output
    assert (tmp_path / "vvp.log").is_file()
