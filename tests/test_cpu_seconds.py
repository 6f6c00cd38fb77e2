import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_seconds  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "cpu_seconds.py"


def test_own_cpu_matches_os_times():
    total = 0
    for value in range(3_000_000):
        total += value * value
    times = os.times()
    assert cpu_seconds.cpu_seconds(os.getpid()) == pytest.approx(times.user + times.system, abs=0.05)


def test_not_under_ngspice_finds_nothing():
    assert cpu_seconds.find_ngspice(os.getpid()) is None


def test_script_outside_ngspice_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cpu_s" not in done.stdout


def test_missing_process_fails():
    with pytest.raises(OSError):
        cpu_seconds.cpu_seconds(2**22 + 1)
