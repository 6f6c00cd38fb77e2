import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop as bench  # noqa: E402
from benchlib import CODE_BITS, Corner  # noqa: E402


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    return Corner(name="tt_27C_1v80", header=header, netlist=tmp_path / "cells.spice", folder=tmp_path, vdd=1.8)


def control_lines(deck):
    return deck[deck.index(".control"):].splitlines()


# columns of each data file against the names that measure() reads

def test_live_files_hold_the_columns_that_are_read():
    files = bench.wave_files()
    assert len(files["loop_edges.data"]) == len(bench.EDGE_NAMES) == 7
    assert len(files["loop_words.data"]) == len(bench.WORD_NAMES) == 38
    assert len(files["loop_codes.data"]) == CODE_BITS == 10
    assert files["loop_supply.data"][:2] == ["v(vdda_pin)", "i(vsup_vdda)"]
    assert len(files["loop_supply.data"]) == 8
    assert files["loop_phases.data"] == [f"v(xip.ph{phase})" for phase in range(4)]


def test_prerun_writes_the_edges_only():
    assert bench.wave_files(live=False) == {"loop_edges.data": bench.wave_files()["loop_edges.data"]}


# save list in the deck

def test_deck_saves_exactly_what_it_writes(corner):
    files = bench.wave_files()
    lines = control_lines(bench.loop_deck(corner, "loop.vvp", 2e-9, 30e-9, 6.8e-12, files))
    saves = [line for line in lines if line.startswith("save ")]
    assert len(saves) == 1
    written = [vector for line in lines if line.startswith("wrdata ") for vector in line.split()[2:]]
    assert saves[0].split()[1:] == written
    assert len(written) == 7 + 38 + 10 + 8 + 4
    assert "esave none" in lines
    assert lines.index(saves[0]) < next(index for index, line in enumerate(lines) if line.startswith("tran "))


def test_prerun_deck_writes_one_file(corner):
    lines = control_lines(bench.loop_deck(corner, "loop.vvp", 2e-9, 26e-9, 6.8e-12, bench.wave_files(live=False)))
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == ["loop_edges.data"]


def test_deck_without_files_is_refused(corner):
    with pytest.raises(ValueError):
        bench.loop_deck(corner, "loop.vvp", 2e-9, 26e-9, 6.8e-12, {})
