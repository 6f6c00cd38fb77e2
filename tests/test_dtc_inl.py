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
SHUFFLED = np.random.default_rng(3).permutation(CODES)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures_of(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "dtc_delays.txt", CODES, 400.0 + 0.3 * CODES)
    write_supply(tmp_path / "dtc_supply.txt", SUPPLY_ROWS)
    write(tmp_path / "dtc_random.txt", SHUFFLED, 400.0 + 0.3 * SHUFFLED)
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
    write(tmp_path / "dtc_random.txt", SHUFFLED, 400.0 + 0.3 * SHUFFLED)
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


# random-order sweep

def write_both(folder, ordered, shuffled):
    write(folder / "dtc_delays.txt", CODES, ordered)
    write_supply(folder / "dtc_supply.txt", SUPPLY_ROWS)
    order = np.searchsorted(CODES, SHUFFLED)
    write(folder / "dtc_random.txt", SHUFFLED, shuffled[order])


def test_random_order_history_at_one_code(tmp_path):
    # the random sweep lands 0.8 ps late at code 447 and 0.5 ps early at code 704
    straight = 400.0 + 0.3 * CODES
    shuffled = straight.copy()
    shuffled[CODES == 447] += 0.8
    shuffled[CODES == 704] -= 0.5
    write_both(tmp_path, straight, shuffled)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["inl_ps"] < 1e-6
    assert figures["order_gap_ps"] == pytest.approx(0.8, abs=1e-4)
    assert figures["order_gap_code"] == 447
    assert figures["inl_random_ps"] == pytest.approx(0.8, abs=0.02)
    assert figures["bits_random"] == 10


def test_random_order_swapped(tmp_path):
    # the same two curves with the orders exchanged: the row's INL follows the ordered file,
    # and the gap keeps its size, here with the larger gap of the negative sign
    straight = 400.0 + 0.3 * CODES
    bent = straight.copy()
    bent[CODES == 447] -= 0.9
    bent[CODES == 704] += 0.4
    write_both(tmp_path, straight, bent)
    first = figures_of(run_script(tmp_path).stdout)
    write_both(tmp_path, bent, straight)
    second = figures_of(run_script(tmp_path).stdout)
    assert first["inl_ps"] < 1e-6 and second["inl_random_ps"] < 1e-6
    assert second["inl_ps"] == pytest.approx(first["inl_random_ps"])
    assert second["inl_ps"] > 0.5
    assert first["order_gap_ps"] == pytest.approx(0.9, abs=1e-4)
    assert second["order_gap_ps"] == pytest.approx(0.9, abs=1e-4)
    assert first["order_gap_code"] == second["order_gap_code"] == 447


def test_order_gap_picks_largest_either_sign():
    codes = np.array([0, 1, 2, 3])
    assert dtc_inl.order_gap(codes, np.zeros(4), codes, np.array([0.0, 0.3, -0.7, 0.0])) == (pytest.approx(0.7), 2)
    assert dtc_inl.order_gap(codes, np.zeros(4), codes, np.array([0.0, -0.3, 0.7, 0.0])) == (pytest.approx(0.7), 2)
    assert dtc_inl.order_gap(codes, np.zeros(4), codes, np.array([0.0, 0.9, -0.7, 0.0])) == (pytest.approx(0.9), 1)


def test_random_file_missing_fails(tmp_path):
    write_both(tmp_path, 400.0 + 0.3 * CODES, 400.0 + 0.3 * CODES)
    (tmp_path / "dtc_random.txt").unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "inl_ps" not in done.stdout


@pytest.mark.parametrize("text", ["", "code delay_ps skew_ps\n", "code delay_ps skew_ps\n0 400 1\n1 4o0.3 1\n2 401 1\n",
                                  "skipped\n"])
def test_random_file_garbled_fails(tmp_path, text):
    write_both(tmp_path, 400.0 + 0.3 * CODES, 400.0 + 0.3 * CODES)
    (tmp_path / "dtc_random.txt").write_text(text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "inl_ps" not in done.stdout


def test_random_sweep_missing_a_code_fails(tmp_path):
    write_both(tmp_path, 400.0 + 0.3 * CODES, 400.0 + 0.3 * CODES)
    keep = SHUFFLED != 511
    write(tmp_path / "dtc_random.txt", SHUFFLED[keep], 400.0 + 0.3 * SHUFFLED[keep])
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "511" in done.stderr


# a mismatch sample's short ordered sweep

SAMPLE_CODES = CODES[CODES <= 576]


def write_sample(folder, codes, delays, supply=True, shuffled=True):
    write(folder / "dtc_delays.txt", codes, delays)
    for name, skipped in (("dtc_supply.txt", supply), ("dtc_random.txt", shuffled)):
        if skipped:
            (folder / name).write_text(dtc_inl.SKIPPED + "\n")
    if not supply:
        write_supply(folder / "dtc_supply.txt", SUPPLY_ROWS)
    if not shuffled:
        write(folder / "dtc_random.txt", SHUFFLED, 400.0 + 0.3 * SHUFFLED)


def test_mismatch_sample_gives_the_full_sweeps_inl(tmp_path):
    # 0.44 ps a code, as at typical: the window closes near code 420
    straight = 400.0 + 0.44 * CODES
    first, last = window(straight)
    shape = np.clip(4.0 * (CODES - first) * (last - CODES) / (last - first) ** 2, 0.0, None)
    delays = straight + 0.8 * shape
    full = dtc_inl.analyse(CODES, delays)
    keep = CODES <= 576
    write_sample(tmp_path, CODES[keep], delays[keep])
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["inl_ps"] == pytest.approx(full["inl_ps"], abs=1e-4)
    assert figures["inl_ps"] == pytest.approx(0.8, rel=0.02)
    assert figures["bits"] == full["bits"] == 10
    assert "range_ps" not in figures and "supply_ps_per_mv" not in figures
    assert "random" not in done.stdout and "order_gap_ps" not in done.stdout
    assert "mismatch sample" in done.stderr


def test_mismatch_sample_window_past_its_last_code_fails():
    # 0.2 ps a code needs code 900 or so to close the 174 ps window, past the sample's code 576
    with pytest.raises(dtc_inl.TableError, match="ends at code 576"):
        dtc_inl.analyse(SAMPLE_CODES, 400.0 + 0.2 * SAMPLE_CODES, full_scale=False)


def test_short_sweep_without_skipped_tables_fails(tmp_path):
    write_sample(tmp_path, SAMPLE_CODES, 400.0 + 0.3 * SAMPLE_CODES, supply=False, shuffled=False)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "1023" in done.stderr


@pytest.mark.parametrize("supply, shuffled", [(True, False), (False, True)])
def test_one_table_skipped_alone_fails(tmp_path, supply, shuffled):
    write_sample(tmp_path, CODES, 400.0 + 0.3 * CODES, supply=supply, shuffled=shuffled)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "inl_ps" not in done.stdout
