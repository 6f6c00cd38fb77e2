import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from bench_times import main, seconds  # noqa: E402


def make_run(top, bench, point, name, text):
    run = top / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("")
    (run / name).write_text(text)
    return run


def test_command_and_deck_times(tmp_path):
    command = make_run(tmp_path, "loop", "tt", "command.log", "good_cycles = 10\ncpu_s = 1458.7\n")
    deck = make_run(tmp_path, "dco", "tt", "run.log", "Total elapsed time (seconds) = 343.4 \nTotal analysis time (seconds) = 1.5\n")
    assert seconds(command) == (pytest.approx(1458.7), "CPU, command")
    assert seconds(deck) == (pytest.approx(343.4), "ngspice elapsed, one thread")


def test_missing_time_is_said(tmp_path, capsys):
    run = make_run(tmp_path, "logic", "tt", "command.log", "reset_unknowns = 0\n")
    assert seconds(run)[0] is None
    assert main([str(tmp_path)]) == 0
    assert "no cpu_s" in capsys.readouterr().out


def test_no_runs_fails(tmp_path):
    assert main([str(tmp_path)]) == 1


def test_total_adds_every_timed_run(tmp_path, capsys):
    make_run(tmp_path, "loop", "tt", "command.log", "cpu_s = 90\n")
    make_run(tmp_path, "dco", "ss", "run.log", "Total elapsed time (seconds) = 30 \n")
    make_run(tmp_path, "logic", "tt", "command.log", "reset_unknowns = 0\n")
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bench total: 2.0 CPU minutes over 3 runs, 1 runs without a time" in out


def test_deck_that_prints_its_own_cpu(tmp_path):
    deck = make_run(tmp_path, "dtc", "tt", "run.log", "inl_ps = 0.9\ncpu_s = 150.4\nTotal elapsed time (seconds) = 9.0 \n")
    assert seconds(deck) == (pytest.approx(150.4), "CPU, deck")


def test_groups_against_the_budget(tmp_path, capsys):
    top = tmp_path / "signoff"
    make_run(top / "plumb_edge", "model", "tt", "command.log", "cpu_s = 600\n")
    make_run(top / "plumb_edge" / "faults" / "dco_tail_filter_short" / "copy", "model", "ss", "command.log",
             "cpu_s = 120\n")
    make_run(top / "dtc", "dtc", "ff", "run.log", "cpu_s = 60\n")
    make_run(top / "plumb_edge", "phases", "tt", "run.log", "cpu_s = 30\n")
    assert main([str(top), "--builds-minutes", "4"]) == 0
    lines = {line[:60].strip(): line[60:].split() for line in capsys.readouterr().out.splitlines() if len(line) > 60}
    assert lines["model bench, its fits and the bring-up cases included"] == ["10.0", "24"]
    assert lines["the model row's circuit fault (the model bench again)"] == ["2.0", "24"]
    assert lines["DTC runs of both configurations and the layout fault"] == ["1.0", "30"]
    assert lines["bench phases, in no group of the budget"] == ["0.5"]
    assert lines["builds and tests"] == ["4.0", "5"]
    assert lines["total"] == ["17.5", "199"]


def test_garbled_time_is_no_time(tmp_path, capsys):
    make_run(tmp_path, "model", "tt", "command.log", "cpu_s = lots\n")
    assert main([str(tmp_path)]) == 0
    assert "1 runs without a time" in capsys.readouterr().out
