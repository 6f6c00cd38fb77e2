import numpy as np
import pytest

from model.fits import dco
from model.fits.common import RunError
from model.ngspice import Corner


def tank(frequency, amplitude, stop=8e-9, step=2e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_tank_frequency_and_amplitude():
    frequency, amplitude = dco.tank_frequency(*tank(2.935e9, 1.07))
    assert frequency == pytest.approx(2.935e9, rel=1e-5)
    assert amplitude == pytest.approx(1.07, rel=0.01)


def test_tank_frequency_tells_close_tones_apart():
    low, _ = dco.tank_frequency(*tank(2.935e9, 1.0))
    high, _ = dco.tank_frequency(*tank(2.936e9, 1.0))
    assert high - low == pytest.approx(1e6, rel=0.05)


def test_dead_or_wandering_tank_fails():
    time = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(RunError):
        dco.tank_frequency(time, np.zeros_like(time))
    chirp = np.sin(2 * np.pi * (2e9 * time + 1.5e17 * time**2))
    with pytest.raises(RunError):
        dco.tank_frequency(time, chirp)


def test_code_levels():
    levels = dco.code_levels(27, 256 + 16 * 2 + 5)
    assert [levels[f"c{bit}"] for bit in range(6)] == [1, 1, 0, 1, 1, 0]
    assert sum(levels[f"t{unit}"] for unit in range(31)) == 18
    assert [levels[f"b{bit}"] for bit in range(4)] == [1, 0, 1, 0]


def test_tail_corner_from_an_rc_response(tmp_path):
    frequency = np.logspace(3, 9, 121)
    pole = 100e3
    gain = -10 * np.log10(1 + (frequency / pole) ** 2)
    table = np.column_stack([frequency, gain, frequency, np.zeros_like(frequency)])
    np.savetxt(tmp_path / "filter.data", table)
    assert dco.tail_corner(tmp_path / "filter.data") == pytest.approx(pole, rel=0.03)


def test_tail_without_a_corner_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    table = np.column_stack([frequency, np.zeros_like(frequency), frequency, np.zeros_like(frequency)])
    np.savetxt(tmp_path / "filter.data", table)
    with pytest.raises(RunError):
        dco.tail_corner(tmp_path / "filter.data")


def oscillator_deck(tmp_path, monkeypatch, netlist):
    library = tmp_path / "pdk" / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n"
                       "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    corner = Corner(name="tt_27C_1v80", header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path, vdd=1.8)
    return dco.oscillator(corner, 26, 256 + 3)


def test_identical_fine_units_share_drivers(tmp_path, monkeypatch):
    deck = oscillator_deck(tmp_path, monkeypatch, dco.ROOT / "spice" / "cap_bank_fine.spice")
    fine = next(line for line in deck.splitlines() if line.startswith("xfine ")).split()
    assert fine[3:3 + 31] == ["t_on"] * 16 + ["t_off"] * 15
    assert fine[34:41] == ["b0", "b1", "b2", "b3", "d_off", "d_off", "d_off"]
    assert "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=16" in deck
    assert "xt_on_drv t_on_src vss vss vddc vddc t_on sky130_fd_sc_hd__buf_2_x16" in deck
    assert "xb0_drv b0_src vss vss vddc vddc b0 sky130_fd_sc_hd__buf_2\n" in deck


def test_unlike_fine_units_keep_their_own_drivers(tmp_path, monkeypatch):
    bank = (dco.ROOT / "spice" / "cap_bank_fine.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(bank.replace("xvar_p_t7 t7 tank_p t7 vdda sky130_fd_pr__pfet_01v8 w=0.42",
                                    "xvar_p_t7 t7 tank_p t7 vdda sky130_fd_pr__pfet_01v8 w=0.84"))
    assert netlist.read_text() != bank
    deck = oscillator_deck(tmp_path, monkeypatch, netlist)
    fine = next(line for line in deck.splitlines() if line.startswith("xfine ")).split()
    assert fine[3:3 + 31] == [f"t{unit}" for unit in range(31)]
    assert fine[38:41] == ["d_off"] * 3
    assert "buf_2_x16" not in deck
