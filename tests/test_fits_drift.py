import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from benchlib import Corner, RunError  # noqa: E402
from model.fits.drift import corner_temperature, die_states  # noqa: E402
from model.params import FINE_WORDS, LoopParams  # noqa: E402


def test_die_states_at_typical_reach_every_end():
    states = die_states(27.0, 1.8)
    assert states[0] == (27.0, 1.8)
    assert sorted(states[1:]) == [(-40.0, 1.71), (-40.0, 1.89), (125.0, 1.71), (125.0, 1.89)]


def test_die_states_at_an_end_leave_it_out():
    states = die_states(125.0, 1.71)
    assert states[0] == (125.0, 1.71)
    assert len(states) == 4 and (125.0, 1.71) not in states[1:]


def corner_with(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return Corner(name="tt_27C_1v80", header=header, netlist=tmp_path / "netlist.spice", folder=tmp_path, vdd=1.8)


def test_corner_temperature_read_from_header(tmp_path):
    assert corner_temperature(corner_with(tmp_path, ".lib x tt\n.temp -40\n")) == -40.0


def test_corner_without_temperature_fails(tmp_path):
    with pytest.raises(RunError):
        corner_temperature(corner_with(tmp_path, ".lib x tt\n"))


def test_drift_start_words_lean_towards_the_move():
    params = LoopParams.nominal()
    rise, fall = model_bench.drift_channels(params, (20e6, -10e6))
    half_step = abs(params.k_coarse / params.k1) / 2
    # the curve falls with the word, so a rise pushes the word up and starts it high
    assert rise[1] == pytest.approx(FINE_WORDS / 2 + half_step - 1)
    assert fall[1] == pytest.approx(FINE_WORDS / 2 - half_step + 1)
    assert rise[2] == 20e6 and fall[2] == -10e6
    for channel, word, _ in (rise, fall):
        assert channel / 2 / params.ref_period == pytest.approx(float(params.frequency(word)))
        assert 57.0 < channel < 60.0


def test_no_run_for_a_zero_move():
    assert model_bench.drift_channels(LoopParams.nominal(), (0.0, -5e6))[0][2] == -5e6
    assert len(model_bench.drift_channels(LoopParams.nominal(), (0.0, -5e6))) == 1
