import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dtc_inl  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "dtc_inl.py"
CODES = np.array(sorted(set(list(range(32)) + [32 * j for j in range(1, 32)] + [64 * j - 1 for j in range(1, 16)] + [1023])))


def window(delays):
    first = np.nonzero(delays - delays[0] >= 10.0)[0][0]
    last = np.nonzero(delays - delays[first] >= 174.0)[0][0]
    return CODES[first], CODES[last]


def write(path, codes, delays):
    lines = ["code delay_ps skew_ps"] + [f"{code} {delay:.6f} 1.0" for code, delay in zip(codes, delays)]
    path.write_text("\n".join(lines) + "\n")


def test_straight_line():
    delays = 400.0 + 0.3 * CODES
    figures = dtc_inl.analyse(CODES, delays)
    assert figures["inl_ps"] < 1e-9
    assert figures["bow_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lsb_ps"] == pytest.approx(0.3)
    assert figures["range_ps"] == pytest.approx(0.3 * 1023)
    assert figures["bits"] == 10
    assert figures["code_174"] == pytest.approx(figures["pedestal_code"] + 174.0 / 0.3)


@pytest.mark.parametrize("size", [0.6, -0.6, 1.2])
def test_planted_bow(size):
    straight = 400.0 + 0.3 * CODES
    first, last = window(straight)
    shape = np.clip(4.0 * (CODES - first) * (last - CODES) / (last - first) ** 2, 0.0, None)
    delays = straight + size * shape
    assert window(delays) == (first, last)
    figures = dtc_inl.analyse(CODES, delays)
    assert figures["bow_ps"] == pytest.approx(size, rel=0.02)
    assert figures["inl_ps"] == pytest.approx(abs(size), rel=0.02)


def test_swapped_bit_sign():
    bit5 = (CODES >> 5) & 1
    delays = 400.0 + 0.3 * (CODES - 2 * 32 * bit5)
    delays[CODES == 1023] = 400.0 + 0.3 * 1023
    assert dtc_inl.analyse(CODES, delays)["bits"] == 9


def test_heavy_bit_weight():
    bit9 = (CODES >> 9) & 1
    delays = 400.0 + 0.3 * (CODES + 0.5 * 512 * bit9)
    assert dtc_inl.analyse(CODES, delays)["bits"] < 10


def write_supply(path, rows):
    path.write_text("code vddq_mv delay_ps\n" + "".join(f"{code} {step} {delay}\n" for code, step, delay in rows))


SUPPLY_ROWS = [(1023, 0, 706.9), (1023, 10, 704.9), (0, 10, 399.0), (0, 0, 400.0)]


def test_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "dtc_delays.txt", CODES, 400.0 + 0.3 * CODES)
    write_supply(tmp_path / "dtc_supply.txt", SUPPLY_ROWS)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert "inl_ps = 0.0000" in done.stdout
    assert "bits = 10" in done.stdout
    assert "supply_ps_per_mv = -0." in done.stdout


def test_supply_sensitivity_at_window_top():
    # -0.1 ps/mV at code 0 and -0.2 at code 1023: the window top at 550 ps lies halfway by delay
    points = {(0, 0.0): 400.0, (0, 10.0): 399.0, (1023, 0.0): 700.0, (1023, 10.0): 698.0}
    assert dtc_inl.supply_sensitivity(points, 550.0) == pytest.approx(-0.15)
    assert dtc_inl.supply_sensitivity(points, 400.0) == pytest.approx(-0.1)
    # a supply that speeds the edge up shows as a negative figure, never a positive one
    raised = {key: (value if key[1] == 0 else 2 * dict(points)[(key[0], 0.0)] - value) for key, value in points.items()}
    assert dtc_inl.supply_sensitivity(raised, 550.0) == pytest.approx(0.15)


def test_supply_file_missing_fails(tmp_path):
    write(tmp_path / "dtc_delays.txt", CODES, 400.0 + 0.3 * CODES)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "supply_ps_per_mv" not in done.stdout


@pytest.mark.parametrize("rows", [SUPPLY_ROWS[:3], [(1023, 0, 706.9), (1023, 10, 704.9), (0, 10, 399.0), (0, 0, "x")],
                                  [(5, 0, 1.0), (5, 10, 1.0), (0, 10, 399.0), (0, 0, 400.0)]])
def test_supply_file_garbled_fails(tmp_path, rows):
    path = tmp_path / "dtc_supply.txt"
    write_supply(path, rows)
    with pytest.raises(dtc_inl.TableError):
        dtc_inl.load_supply(path)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "inl_ps" not in done.stdout


@pytest.mark.parametrize("text", ["", "code delay_ps skew_ps\n0 400 1\n1 nan 1\n2 401 1\n",
                                  "code delay_ps skew_ps\n0 400 1\n1 4o0.3 1\n2 401 1\n",
                                  "garbage\n1 2 3\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "dtc_delays.txt"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_short_range_fails():
    with pytest.raises(dtc_inl.TableError):
        dtc_inl.analyse(CODES, 400.0 + 0.15 * CODES)


def test_missing_bit_code_fails():
    keep = CODES != 256
    with pytest.raises(dtc_inl.TableError):
        dtc_inl.analyse(CODES[keep], 400.0 + 0.3 * CODES[keep])
