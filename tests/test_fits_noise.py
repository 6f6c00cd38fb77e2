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


def test_edge_crossing_in_either_direction():
    time = np.linspace(0, 1e-9, 1001)
    rising = np.clip((time - 0.4e-9) * 1.8 / 100e-12, 0, 1.8)
    when, slope = noise.edge_crossing(time, rising, 0.9)
    assert when == pytest.approx(0.45e-9, rel=1e-6) and slope == pytest.approx(1.8e10, rel=1e-6)
    when, slope = noise.edge_crossing(time, 1.8 - rising, 0.9)
    assert when == pytest.approx(0.45e-9, rel=1e-6) and slope == pytest.approx(-1.8e10, rel=1e-6)
    with pytest.raises(RunError):
        noise.edge_crossing(time, np.full_like(time, 1.8), 0.9)


def test_gathering_floor_keeps_the_charge_of_white_current():
    # white current S on C for a time T leaves S T / (2 C^2)
    current, capacitance, duration = 1e-23, 1e-12, 1e-9
    frequency = np.logspace(np.log10(noise.gathering_floor(duration)), 13, 20001)
    gathered = np.trapezoid(current / (2 * np.pi * frequency * capacitance) ** 2, frequency)
    assert gathered == pytest.approx(current * duration / (2 * capacitance**2), rel=1e-3)


def ramp_expected(density, duration, current):
    # the window keeps S T / 2, less about S T^2 times the floor below the floor
    return np.sqrt(density**2 * duration / 2 * (1 - 1 / np.pi**2)) / current


def test_ramp_timing_noise_of_white_current():
    frequency = np.logspace(3, 10.7, 78)
    density = np.full_like(frequency, 1e-11)
    duration, current = 1.25e-9, 2e-3
    sigma, flicker = noise.ramp_timing_noise(frequency, density, current, duration)
    assert sigma == pytest.approx(ramp_expected(1e-11, duration, current), rel=0.02)
    assert flicker == pytest.approx(0.0, abs=1e-40)
    assert noise.ramp_timing_noise(frequency, 2 * density, -current, duration)[0] == pytest.approx(2 * sigma, rel=1e-6)
    for bad in ((density, 0.0, duration), (density, current, -1e-9), (np.zeros_like(density), current, duration)):
        with pytest.raises(RunError):
            noise.ramp_timing_noise(frequency, *bad)


def test_own_noise_takes_the_transistors_on_a_node(tmp_path):
    from model import ngspice
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt other a b\nxo1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1\n.ends other\n"
                     ".subckt dtc in out vdd vss\nX1 vss in y vss sky130_fd_pr__nfet_01v8 w=1\n"
                     "X2 y in vdd vdd\n+ sky130_fd_pr__pfet_01v8 w=2\nX3 out y vss vss sky130_fd_pr__nfet_01v8 w=1\n"
                     "C1 y vss 1f\n.ends dtc\n")
    corner = ngspice.Corner("tt", tmp_path / "header.spice", cells, tmp_path, 1.8)
    fets = noise.subckt_fets(corner, "dtc")
    assert [fet[0] for fet in fets] == ["x1", "x2", "x3"]
    assert noise.own_noise(fets, "xdtcn", "y") == ("onoise.m.xdtcn.x1.msky130_fd_pr__nfet_01v8^2 + "
                                                   "onoise.m.xdtcn.x2.msky130_fd_pr__pfet_01v8^2")
    assert noise.own_noise(fets, "xdtcn").count("^2") == 3
    with pytest.raises(RunError):
        noise.own_noise(fets, "xdtcn", "in")
    with pytest.raises(RunError):
        noise.subckt_fets(corner, "bbpd")


def write_dtc_run(folder, vdd, stage_density, ramp_density, current):
    """Files of a timing noise run: every DTC node switching in 100 ps, 200 ps apart, and white noise."""
    time = np.linspace(0, 3e-9, 3001)
    columns = []
    for number in range(len(noise.DTC_NODES) + 1):
        rise = vdd * np.clip((time - 0.2e-9 * (number + 1)) / 100e-12, 0, 1)
        columns += [time, vdd - rise if number % 2 == 0 else rise]
    np.savetxt(folder / "timing_dtc_nodes.data", np.column_stack(columns))
    frequency = np.logspace(3, 10.7, 78)
    for node in noise.DTC_NODES + ("out_p",):
        white = np.full_like(frequency, stage_density)
        np.savetxt(folder / f"timing_dtc_{node}.data", np.column_stack([frequency, white, frequency, white]))
    np.savetxt(folder / "timing_dtc_ramp.data", np.column_stack([frequency, np.full_like(frequency, ramp_density)]))
    (folder / "timing_dtc_ramp_current.data").write_text(f" 0 {current:.6e}\n")


def test_dtc_timing_noise_adds_the_stages_and_the_ramp(tmp_path):
    vdd, slope = 1.8, 1.8e10
    write_dtc_run(tmp_path, vdd, 1e-8, 1e-11, -2e-3)
    fit, ramp, stages = noise.dtc_timing_noise(tmp_path, vdd, slope)
    assert set(stages) == {"a", "b1", "b2", "g", "y", "z1", "out_p"}
    stage = 1e-8 * np.sqrt(10**10.7 - noise.gathering_floor(100e-12)) / slope
    assert stages["y"] == pytest.approx(stage, rel=0.02)
    assert ramp == pytest.approx(ramp_expected(1e-11, 0.4e-9, 2e-3), rel=0.02)
    assert fit.sigma_s == pytest.approx(np.sqrt(7 * stage**2 + ramp**2), rel=0.02)
    assert fit.flicker_s2 == pytest.approx(0.0, abs=1e-40)
    (tmp_path / "timing_dtc_ramp_current.data").write_text("garbled\n")
    with pytest.raises(RunError):
        noise.dtc_timing_noise(tmp_path, vdd, slope)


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


def timing_corner(tmp_path):
    """A corner whose netlist holds a DTC of one device a stage and a one-device reference buffer."""
    from model import ngspice
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    stages = "".join(f"x{node} {node} in vss vss sky130_fd_pr__nfet_01v8 w=1\n"
                     for node in noise.DTC_NODES + ("out_p",))
    cells.write_text(f"* cells\n.subckt dtc in out_p vddq vss\n{stages}.ends dtc\n"
                     ".subckt ref_buffer ref_in clk_ref vddq vss\nxs clk_ref ref_in vss vss sky130_fd_pr__nfet_01v8\n"
                     ".ends ref_buffer\n")
    return ngspice.Corner("tt", header, cells, tmp_path, 1.8)


def test_noise_decks_keep_sparse_and_transients_take_klu(tmp_path):
    from model import ngspice
    corner = timing_corner(tmp_path)
    held = noise.held_noise_deck(corner, 26, 256, [(0.0, 0.9, 0.9)], "diff")
    timing = noise.timing_decks(corner)
    for deck in (held, timing["timing_dtc"], timing["timing_held"]):
        assert ".noise" in deck.lower() or "noise v(" in deck
        assert "klu" not in deck.lower()
    assert "method=trap klu" in ngspice.deck_head(corner, "transient")
    assert "noise v(xdtcn.y) vdtcn" in timing["timing_dtc"]
    assert "onoise.m.xdtcr.xx.msky130_fd_pr__nfet_01v8^2" in timing["timing_held"]


def test_timing_decks_split_edges_from_the_held_blocks(tmp_path):
    decks = noise.timing_decks(timing_corner(tmp_path))
    assert list(decks) == ["timing_edges", "timing_dtc", "timing_held"]
    edges, held_dtc, held = decks.values()
    assert "tran " in edges and "noise " not in edges
    assert "tran " not in held_dtc + held
    # the held DTC sits alone, and the edge blocks stay on vddq beside the other held blocks
    assert "xdtcn " in held_dtc and "xdtc " not in held_dtc and "xrefn " not in held_dtc
    assert "xdtc fb " in held and "xrefn " in held and "xdetn " in held and "xdtcn " not in held
    assert held_dtc.count("noise v(") == len(noise.DTC_NODES)
    assert held.count("noise v(") == 3
    # code 517 as levels
    assert "vk0 k0_src 0 {vdd}" in held_dtc and "vk1 k1_src 0 0\n" in held_dtc and "vk9 k9_src 0 {vdd}" in held_dtc
