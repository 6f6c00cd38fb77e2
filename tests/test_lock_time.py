import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from lock_time import LockError, lock_time, read_columns, read_eprint  # noqa: E402

REF_PERIOD = 10e-9
HOLD = 256 * REF_PERIOD

EPRINT_HEAD = """
**** Results Data ****

Time or Step
lock_d


"""
EPRINT_TAIL = """


**** Messages ****
"""


def write_eprint(folder, events):
    path = folder / "lock.txt"
    lines = [f"{time:.9e}    {value}s" for time, value in events]
    path.write_text(EPRINT_HEAD + "\n".join(lines) + EPRINT_TAIL)
    return path


def test_known_flag_gives_its_time(tmp_path):
    path = write_eprint(tmp_path, [(0.0, 0), (7.68e-6, 1)])
    time, value = read_eprint(path)
    assert lock_time(time, value, 12e-6, HOLD) == pytest.approx(7.68e-6, abs=1e-15)


def test_sampled_flag_is_interpolated_at_half_swing(tmp_path):
    time = np.array([0.0, 5.0e-6, 5.1e-6, 9.0e-6])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    path = tmp_path / "lock.data"
    np.savetxt(path, np.column_stack([time, value]))
    time, value = read_columns(path)
    assert lock_time(time, value, 9.0e-6, HOLD, threshold=0.9) == pytest.approx(5.05e-6, rel=1e-9)


def test_chattering_flag_gives_the_last_rise_not_the_first(tmp_path):
    events = [(0.0, 0), (2.56e-6, 1), (5.12e-6, 0), (7.68e-6, 1), (7.70e-6, 0), (10.24e-6, 1)]
    time, value = read_eprint(write_eprint(tmp_path, events))
    assert lock_time(time, value, 14e-6, HOLD) == pytest.approx(10.24e-6, abs=1e-15)


def test_flag_that_drops_fails(tmp_path):
    time, value = read_eprint(write_eprint(tmp_path, [(0.0, 0), (2.56e-6, 1), (9.0e-6, 0)]))
    with pytest.raises(LockError, match="low at the end"):
        lock_time(time, value, 12e-6, HOLD)


def test_run_too_short_after_the_flag_fails(tmp_path):
    time, value = read_eprint(write_eprint(tmp_path, [(0.0, 0), (10.0e-6, 1)]))
    with pytest.raises(LockError, match="holds only"):
        lock_time(time, value, 10.0e-6 + HOLD - REF_PERIOD, HOLD)
    assert lock_time(time, value, 10.0e-6 + HOLD, HOLD) == pytest.approx(10.0e-6)


def test_flag_that_never_rises_fails(tmp_path):
    time, value = read_eprint(write_eprint(tmp_path, [(0.0, 1)]))
    with pytest.raises(LockError, match="never rises"):
        lock_time(time, value, 10e-6, HOLD)


def test_unknown_state_fails(tmp_path):
    path = write_eprint(tmp_path, [(0.0, 0), (3e-6, "U"), (4e-6, 1)])
    with pytest.raises(LockError, match="unknown"):
        read_eprint(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LockError):
        read_eprint(tmp_path / "absent.txt")
    with pytest.raises(LockError):
        read_columns(tmp_path / "absent.data")


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("Time or Step\nlock_d\nsimulation interrupted\n")
    with pytest.raises(LockError, match="no events"):
        read_eprint(path)
    path.write_text("0 0\n1e-6 one\n")
    with pytest.raises(LockError):
        read_columns(path)
    backwards = write_eprint(tmp_path, [(0.0, 0), (5e-6, 1), (4e-6, 0)])
    with pytest.raises(LockError, match="backwards"):
        read_eprint(backwards)
