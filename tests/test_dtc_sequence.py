import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dtc_sequence  # noqa: E402

DECK = Path(__file__).resolve().parents[1] / "benches" / "dtc.sp"


def composed(name):
    found = re.search(rf"compose {name} values ([\d ]+)", DECK.read_text())
    assert found, f"no {name} in the deck"
    return [int(word) for word in found[1].split()]


def test_random_order_is_the_same_set():
    order = dtc_sequence.random_order(dtc_sequence.CODES)
    assert sorted(order) == sorted(dtc_sequence.CODES)
    assert order != sorted(order)


def test_random_order_is_fixed():
    assert dtc_sequence.random_order(dtc_sequence.CODES) == dtc_sequence.random_order(dtc_sequence.CODES)


def test_random_order_has_large_jumps():
    order = dtc_sequence.random_order(dtc_sequence.CODES)
    jumps = [abs(after - before) for before, after in zip([0] + order[:-1], order)]
    assert max(jumps) >= 800


def test_deck_holds_what_the_script_writes():
    assert composed("codes") == dtc_sequence.CODES
    assert composed("random_codes") == dtc_sequence.random_order(dtc_sequence.CODES)
    stop = dtc_sequence.edge_time_ns(dtc_sequence.WARM_UP + 2 * len(dtc_sequence.CODES) + 3) + 4
    assert f".tran 2p {stop}n 0 200p" in DECK.read_text()


def test_sample_stops_after_its_last_code():
    deck = DECK.read_text()
    count = int(re.search(r"tran 2p \d+n 0 200p\n  let ordered = (\d+)", deck)[1])
    assert dtc_sequence.CODES[count - 1] == dtc_sequence.SAMPLE_LAST_CODE == 576
    stop = int(re.search(r"\n  tran 2p (\d+)n 0 200p\n  let ordered", deck)[1])
    assert stop == dtc_sequence.edge_time_ns(dtc_sequence.WARM_UP + count) + 4 == 275
    assert f"run\n  let ordered = {len(dtc_sequence.CODES)}" in deck
