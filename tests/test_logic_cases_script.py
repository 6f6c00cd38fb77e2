import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
sys.path.insert(0, str(ROOT))
from logic_cases import CASES, SIMULATORS, summarise  # noqa: E402
from loop_env import channel_word  # noqa: E402


def passing(lock_time=40.0):
    records = {case: {"case": case, "passed": True, "detail": "", "figures": {}} for case in CASES}
    records["calibration_failure"]["figures"] = {"cal_fail_flagged": 1}
    records["lock_time_gain_held"]["figures"] = {"lock_time_us": lock_time}
    return records


def test_all_passing():
    failures, flagged, lock_time, lines = summarise({"icarus": passing(41.0), "verilator": passing(39.5)})
    assert (failures, flagged, lock_time) == (0, 1, 41.0)
    assert len(lines) == len(CASES) * len(SIMULATORS)


def test_slower_lock_time_wins_in_either_order():
    assert summarise({"icarus": passing(39.5), "verilator": passing(41.0)})[2] == 41.0
    assert summarise({"icarus": passing(41.0), "verilator": passing(39.5)})[2] == 41.0


def test_failed_and_missing_cases_count():
    icarus = passing()
    icarus["refused_channel"].update(passed=False, detail="error flag 0")
    verilator = passing()
    del verilator["channel_59p9_then_60p0"]
    failures, flagged, _, lines = summarise({"icarus": icarus, "verilator": verilator})
    assert failures == 2 and flagged == 1
    assert "MISS icarus refused_channel: error flag 0" in lines
    assert "MISS verilator channel_59p9_then_60p0: did not run to its end" in lines


def test_calibration_flag_needs_both_simulators():
    verilator = passing()
    verilator["calibration_failure"]["figures"] = {"cal_fail_flagged": 0}
    assert summarise({"icarus": passing(), "verilator": verilator})[1] == 0


def test_nothing_ran_fails():
    failures, flagged, lock_time, _ = summarise({})
    assert failures == len(CASES) * len(SIMULATORS)
    assert flagged == 0 and lock_time is None


def test_channel_word():
    assert channel_word(58.7) == 0x3AB3333
    assert channel_word(60.0) == 60 << 20
    assert channel_word(57.9999999999) == 58 << 20
