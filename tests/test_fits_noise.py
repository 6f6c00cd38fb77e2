import numpy as np
import pytest

from model.fits import noise
from model.fits.common import RunError, read_noise_table

PERIOD = 340e-12


def crossings_with_steps(kick_times, steps, cycles=60, start=0.0):
    rises = start + PERIOD * np.arange(cycles)
    for kick, step in zip(kick_times, steps):
        rises[rises > kick] += step
    return rises


def test_isf_steps_and_phases_from_crossings():
    kicks = PERIOD * (np.array([5, 10, 15, 20, 25]) + np.array([0.1, 0.3, 0.5, 0.7, 0.9]))
    steps = np.array([-0.4, 0.2, 0.5, 0.1, -0.3]) * 1e-12
    period, phases, found = noise.isf_from_crossings(crossings_with_steps(kicks, steps, 32), kicks, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(steps, abs=1e-18)
    assert phases == pytest.approx([0.1, 0.3, 0.5, 0.7, 0.9], abs=0.01)


def test_isf_sign_follows_the_step():
    kicks = PERIOD * np.array([5.25, 10.25])
    _, _, early = noise.isf_from_crossings(crossings_with_steps(kicks, [-1e-12, -1e-12], 16), kicks, PERIOD)
    _, _, late = noise.isf_from_crossings(crossings_with_steps(kicks, [1e-12, 1e-12], 16), kicks, PERIOD)
    assert np.all(early < 0) and np.all(late > 0)


def test_isf_with_a_lost_cycle_fails():
    kicks = PERIOD * np.array([5.25, 10.25])
    rises = np.delete(crossings_with_steps(kicks, [0.0, 0.0], 16), 8)
    with pytest.raises(RunError):
        noise.isf_from_crossings(rises, kicks, PERIOD)


def test_isf_without_room_between_kicks_fails():
    kicks = PERIOD * np.array([5.25, 6.25, 7.25])
    with pytest.raises(RunError):
        noise.isf_from_crossings(crossings_with_steps(kicks, [0.0] * 3, 10), kicks, PERIOD)


def test_timing_noise_of_a_white_input():
    frequency = np.logspace(3, 10, 71)
    density = np.full_like(frequency, 10e-9)
    slope = 1e10
    found = noise.timing_noise("test", frequency, density, slope, band=1e9)
    expected = np.sqrt(1e-16 * (1e9 - 1e4)) / slope
    assert found.sigma_s == pytest.approx(expected, rel=0.01)
    assert found.flicker_s2 == pytest.approx(0.0, abs=1e-40)
    doubled = noise.timing_noise("test", frequency, 2 * density, slope, band=1e9)
    assert doubled.sigma_s == pytest.approx(2 * expected, rel=0.01)


def test_timing_noise_band_outside_the_sweep_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(RunError):
        noise.timing_noise("test", frequency, np.ones_like(frequency), 1e10, band=1e10)


def test_steepest_and_edge_slope():
    time = np.linspace(0, 1e-9, 1001)
    value = np.clip((time - 0.4e-9) * 1.8 / 100e-12, 0, 1.8)
    assert noise.edge_slope(time, value, 0.9) == pytest.approx(1.8e10, rel=1e-6)
    assert noise.steepest(time, 1.8 - value) == pytest.approx(-1.8e10, rel=1e-6)
    with pytest.raises(RunError):
        noise.edge_slope(time, np.zeros_like(time), 0.9)


def test_dco_noise_formulas():
    fit = noise.DcoNoise(white_fm_hz2_per_hz=1e3, flicker_fm_hz2=1e8, l_1mhz_dbc=0, l_100khz_dbc=0,
                         flicker_corner_hz=1e5, coil_share=0.5, gamma_rms=0.7, gamma_dc=0.1, cpu_s=0)
    assert fit.phase_noise_dbc(1e6) == pytest.approx(10 * np.log10((1e3 + 1e2) / 2e12))
    assert fit.phase_noise_dbc(1e4) - fit.phase_noise_dbc(1e3) == pytest.approx(-30.0, abs=0.5)


def test_kick_wave_carries_its_charge():
    wave = noise.kick_wave([1e-9], charge=50e-15, width=4e-12)
    values = [float(item) for item in wave[4:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(50e-15, rel=1e-6)


def test_noise_table_reader(tmp_path):
    path = tmp_path / "noise.data"
    np.savetxt(path, np.column_stack([np.logspace(3, 5, 5), np.full(5, 1e-9)]))
    frequency, (density,) = read_noise_table(path)
    assert frequency[0] == 1e3 and density[0] == 1e-9
    path.write_text("1 2\nnan 3\n")
    with pytest.raises(RunError):
        read_noise_table(path)
    with pytest.raises(RunError):
        read_noise_table(tmp_path / "missing.data")


def test_noise_decks_keep_sparse_and_transients_take_klu(tmp_path):
    from model import ngspice
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    corner = ngspice.Corner("tt", header, cells, tmp_path, 1.8)
    held = noise.held_noise_deck(corner, 26, 256, [(0.0, 0.9, 0.9)], "diff")
    timing = noise.timing_deck(corner)
    for deck in (held, timing):
        assert ".noise" in deck.lower() or "noise v(" in deck
        assert "klu" not in deck.lower()
    assert "method=trap klu" in ngspice.deck_head(corner, "transient")
