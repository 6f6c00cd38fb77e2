import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from logic_bench import BenchError, case_figures, reset_unknowns  # noqa: E402

PASSING = (ROOT / "tests" / "cases" / "logic_cases_passing.txt").read_text()


def test_figures_of_a_full_output():
    figures = case_figures(PASSING)
    assert figures["failures"] == 1
    assert figures["cal_fail_flagged"] == 1
    assert figures["lock_time_us"] == pytest.approx(47.6)


@pytest.mark.parametrize("name", ["failures", "cal_fail_flagged", "lock_time_us"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in PASSING.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match=name):
        case_figures(text)


@pytest.mark.parametrize("line", ["verilator: build failed", "lock_time_us = n/a", "failures = 1 2",
                                  "ok   xcelium first_lock: fine word 194", "Traceback (most recent call last):"])
def test_unparsed_line_fails(line):
    with pytest.raises(BenchError):
        case_figures(PASSING + line + "\n")


def test_empty_output_fails():
    with pytest.raises(BenchError):
        case_figures("")


def test_reset_unknowns_count():
    assert reset_unknowns("12 passed, 0 failed\nreset_unknowns = 3\n") == 3
    assert reset_unknowns("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["12 passed, 0 failed\n", "reset_unknowns = 0\nreset_unknowns = 1\n",
                                  "reset_unknowns = x\n"])
def test_reset_unknowns_needs_one_line(text):
    with pytest.raises(BenchError):
        reset_unknowns(text)
