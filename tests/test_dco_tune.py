import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dco_tune  # noqa: E402

F0 = 2.935e9


def tank(freq, stop=4.6e-9, offset=0.1, amplitude=1.2, seed=3):
    # uneven steps near 6 ps, as ngspice leaves them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 6e-12, int(stop / 3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    # start-up growth before the settle time, then a steady tone
    envelope = amplitude * (1 - 0.8 * np.exp(-time / 0.4e-9))
    return time, offset + envelope * np.sin(2 * np.pi * freq * time + 0.3)


def test_known_sine_within_a_thousandth():
    measured = dco_tune.measure_frequency(*tank(F0))
    assert abs(measured / F0 - 1) < 1e-3


def test_half_and_double_frequency_are_told_apart():
    for factor in (0.5, 2.0):
        measured = dco_tune.measure_frequency(*tank(F0 * factor, stop=8e-9))
        assert abs(measured / (F0 * factor) - 1) < 1e-3
        assert abs(measured / F0 - 1) > 0.4


def test_second_harmonic_does_not_double_the_count():
    time, voltage = tank(F0)
    voltage = voltage + 0.3 * np.sin(4 * np.pi * F0 * time)
    assert abs(dco_tune.measure_frequency(time, voltage) / F0 - 1) < 1e-3


def test_waveform_file_round_trip(tmp_path):
    time, voltage = tank(F0)
    path = tmp_path / "wave_0"
    np.savetxt(path, np.column_stack([time, voltage]))
    assert abs(dco_tune.measure_frequency(*dco_tune.read_waveform(path)) / F0 - 1) < 1e-3


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dco_tune.read_waveform(tmp_path / "wave_9")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave_0"
    path.write_text("Error: no such vector vdiff\nsimulation interrupted\n")
    with pytest.raises(ValueError):
        dco_tune.read_waveform(path)


@pytest.mark.parametrize("case", ["flat", "nan", "short", "backwards"])
def test_bad_waveforms_fail(case):
    time, voltage = tank(F0)
    if case == "flat":
        voltage = np.full_like(time, 0.8)
    elif case == "nan":
        voltage[len(voltage) // 2] = np.nan
    elif case == "short":
        keep = time < 2.5e-9
        time, voltage = time[keep], voltage[keep]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        dco_tune.measure_frequency(time, voltage)


def band(top, bottom):
    words = [0, 256, 511]
    return [(word, top + (bottom - top) * word / 511) for word in words]


def test_pick_code_prefers_the_band_centred_on_the_target():
    # both bands hold the target, band 21 near its middle and band 20 near its low end
    measurements = {20: band(2.960e9, 2.930e9), 21: band(2.950e9, 2.920e9)}
    coarse, word, freq = dco_tune.pick_code(measurements, F0)
    assert coarse == 21
    assert abs(word - 511 * (2.950e9 - F0) / 0.030e9) <= 1
    assert abs(freq - F0) < 0.1e6
    reversed_order = dict(reversed(list(measurements.items())))
    assert dco_tune.pick_code(reversed_order, F0) == (coarse, word, freq)


def test_pick_code_word_rises_as_target_falls():
    measurements = {30: band(2.950e9, 2.920e9)}
    _, high_word, _ = dco_tune.pick_code(measurements, 2.945e9)
    _, low_word, _ = dco_tune.pick_code(measurements, 2.925e9)
    assert high_word < low_word


def test_pick_code_refuses_unreached_target_and_wrong_sense():
    with pytest.raises(ValueError):
        dco_tune.pick_code({30: band(2.950e9, 2.920e9)}, 3.1e9)
    with pytest.raises(ValueError):
        dco_tune.pick_code({30: band(2.920e9, 2.950e9)}, F0)


# drivers and kit cells for the tuning deck

from model import dco_tune as tune  # noqa: E402

BANK = """.subckt bank tank_p tank_n t0 t1 t2 vdda
xvar_p_t0 t0 tank_p t0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16
xvar_p_t1 t1 tank_p t1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 $ a note on one unit
* and a comment naming t2
xvar_p_t2 t2 tank_p t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16
xall tank_p tank_n t0 t1 t2 other
.ends
"""

LIBRARY = """.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / tune.STDCELLS
    library.parent.mkdir(parents=True)
    library.write_text(LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return library


def test_groups_follow_the_levels_of_every_word():
    groups = tune.code_groups([256])
    assert groups["t_0_to_15"] == [f"t{unit}" for unit in range(16)]
    assert groups["t_16_to_30"] == [f"t{unit}" for unit in range(16, 31)]
    assert groups["d_0_to_2"] == ["d0", "d1", "d2"]
    assert all([f"c{bit}"] == groups[f"c{bit}"] for bit in range(6))
    assert all([f"b{bit}"] == groups[f"b{bit}"] for bit in range(4))
    assert sorted(tune.code_groups([64, 448])) == sorted(
        [f"c{bit}" for bit in range(6)] + ["t_0_to_3", "t_4_to_27", "t_28_to_30", "b0", "b1", "b2", "b3", "d_0_to_2"])
    assert len(tune.code_groups([256], merge=())) == 44


def test_run_puts_0_v_on_the_lines_that_are_on():
    groups = tune.code_groups([64, 448])
    commands = tune.run_commands(groups, 5, 448, "wave")
    assert "alter vlevel_t_4_to_27 dc = 0" in commands
    assert "alter vlevel_t_28_to_30 dc = $&vdd_level" in commands
    assert "alter vlevel_c0 dc = 0" in commands and "alter vlevel_c1 dc = $&vdd_level" in commands
    assert "alter vlevel_t_4_to_27 dc = $&vdd_level" in tune.run_commands(groups, 5, 64, "wave")
    assert commands[-4:-2] == ["tran 6p 4.6n 0 6p", "let vdiff = v(tank_p) - v(tank_n)"]


def test_identical_units_pass_and_a_changed_one_fails(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(BANK)
    assert tune.identical_units([path], "bank", "t", 3)
    path.write_text(BANK.replace("xvar_p_t2 t2 tank_p t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16",
                                 "xvar_p_t2 t2 tank_p t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8"))
    assert not tune.identical_units([path], "bank", "t", 3)
    assert not tune.identical_units([path], "missing", "t", 3)


def test_parallel_cell_multiplies_every_transistor(kit):
    cell = tune.parallel_cell("inv_2", 16).splitlines()
    assert cell[0] == ".subckt sky130_fd_sc_hd__inv_2_x16 A VGND VNB VPB VPWR Y"
    assert [line.endswith(" m=16") for line in cell[1:-1]] == [True, True]
    assert cell[-1] == ".ends"
    with pytest.raises(RuntimeError):
        tune.parallel_cell("nand2_1", 2)


def test_only_used_and_undefined_kit_cells_are_copied(kit):
    deck = "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2\nx2 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2_x4\n"
    copied = tune.stdcells([deck, tune.parallel_cell("inv_2", 4)])
    assert ".subckt sky130_fd_sc_hd__inv_2 " in copied
    assert "buf_2" not in copied and "inv_2_x4" not in copied
    with pytest.raises(RuntimeError):
        tune.stdcells(["x1 a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n"])
