import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import dtc_bench  # noqa: E402

CODES = np.array([0, 1, 2, 4, 8, 16, 28, 32, 63, 64, 127, 128, 191, 192, 255, 256, 319, 320, 1023])


def curve():
    every = np.arange(1024)
    return 450.0 + 0.6 * every + 0.002 * (every - 300) ** 2 / 100


def test_offset_alone_is_no_gap():
    line = curve()
    gap, code, count, offset = dtc_bench.fit_gap(line + 17.0, CODES, line[CODES], 53, 305)
    assert abs(gap) < 1e-9
    assert offset == pytest.approx(17.0)
    assert count == 8                                   # 63 to 256, inside 53 to 305


def test_one_code_off_both_signs_and_the_codes_outside_ignored():
    line = curve()
    sweep = line[CODES].copy()
    sweep[CODES == 191] += 0.3                          # the sweep 0.3 ps late at 191: the curve lies early there
    sweep[CODES == 1023] += 5.0                         # outside the codes in use, so it does not count
    gap, code, count, _ = dtc_bench.fit_gap(line, CODES, sweep, 53, 305)
    assert code == 191
    assert gap == pytest.approx(-0.3 * (1 - 1 / count))
    sweep = line[CODES].copy()
    sweep[CODES == 64] -= 0.3
    gap, code, _, _ = dtc_bench.fit_gap(line, CODES, sweep, 53, 305)
    assert code == 64 and gap == pytest.approx(0.3 * (1 - 1 / count))


def test_worst_of_two_unequal_gaps_in_either_order():
    line = curve()
    for first, second in ((127, 255), (255, 127)):
        sweep = line[CODES].copy()
        sweep[CODES == first] += 0.25
        sweep[CODES == second] -= 0.10
        gap, code, _, _ = dtc_bench.fit_gap(line, CODES, sweep, 53, 305)
        assert code == first and gap < -0.2


def test_too_few_codes_in_use_fail():
    line = curve()
    with pytest.raises(dtc_bench.CheckError, match="fewer than"):
        dtc_bench.fit_gap(line, CODES, line[CODES], 53, 100)


def test_garbled_inputs_fail():
    line = curve()
    with pytest.raises(dtc_bench.CheckError, match="twice"):
        dtc_bench.fit_gap(line, np.array([64, 64, 127, 128, 191]), np.ones(5), 53, 305)
    sweep = line[CODES].copy()
    sweep[9] = np.nan
    with pytest.raises(dtc_bench.CheckError, match="not finite"):
        dtc_bench.fit_gap(line, CODES, sweep, 53, 305)
    with pytest.raises(dtc_bench.CheckError, match="against"):
        dtc_bench.fit_gap(line, CODES, line[CODES][:-1], 53, 305)
    with pytest.raises(dtc_bench.CheckError, match="outside"):
        dtc_bench.fit_gap(line, CODES, line[CODES], 53, 2000)


def test_deck_takes_the_corner_header_and_netlist():
    text = dtc_bench.bench_deck(dtc_bench.DECK.read_text(), Path("/c/header.spice"), Path("/c/cells.spice"),
                                Path("/r"), "/kit")
    assert ".include /c/header.spice" in text and ".include /c/cells.spice" in text
    assert ".include /r/benches/package.spice" in text
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in text
    assert "sky130.lib.spice" not in text and "spice/dtc.spice" not in text and "$ROOT" not in text
    assert not any(line.startswith(".param vdd") for line in text.splitlines())


def test_deck_that_lost_a_line_fails():
    text = dtc_bench.DECK.read_text().replace(".include spice/dtc.spice\n", "")
    with pytest.raises(dtc_bench.RunError, match="matched 0"):
        dtc_bench.bench_deck(text, Path("/h"), Path("/n"), Path("/r"), "/kit")


def test_mismatch_sample_read_from_the_header():
    assert dtc_bench.is_mismatch_sample(".param MC_MM_SWITCH=1\n")
    assert not dtc_bench.is_mismatch_sample("* tt\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(dtc_bench.RunError):
        dtc_bench.is_mismatch_sample("* a header with no switch\n")
