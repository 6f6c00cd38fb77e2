import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import refspur  # noqa: E402
from benchlib import RunError  # noqa: E402

REF = 10e-9
CARRIER = 2.935e9


def fm_tank(deviation_hz, modulation_hz, stop=44e-9, points_per_cycle=50, start_phase=0.3):
    step = 1 / (CARRIER * points_per_cycle)
    time_axis = np.arange(0, stop, step)
    phase = 2 * np.pi * CARRIER * time_axis + deviation_hz / modulation_hz * np.sin(2 * np.pi * modulation_hz * time_axis + start_phase)
    return time_axis, np.sin(phase)


def test_tank_frequency_of_a_simulated_tank():
    steps = np.full(int(9e-9 * CARRIER * 50), 1 / (CARRIER * 50))
    time_axis, tank = trapezoidal_tank(CARRIER, steps)
    assert refspur.tank_frequency(time_axis, tank, 3e-9, 9e-9) == pytest.approx(CARRIER, rel=1e-5)
    time_axis, tank = trapezoidal_tank(0.99 * CARRIER, steps)
    assert refspur.tank_frequency(time_axis, tank, 3e-9, 9e-9) == pytest.approx(0.99 * CARRIER, rel=1e-5)


def test_tank_frequency_refuses_a_skipped_cycle_and_a_dead_tank():
    time_axis, tank = fm_tank(0.0, 100e6, stop=9e-9)
    broken = tank.copy()
    broken[(time_axis > 5e-9) & (time_axis < 5.4e-9)] = 0.5
    with pytest.raises(RunError):
        refspur.tank_frequency(time_axis, broken, 3e-9, 9e-9)
    with pytest.raises(RunError):
        refspur.tank_frequency(time_axis, np.full_like(tank, 0.2), 3e-9, 9e-9)


def test_ripple_harmonics_read_their_size_beside_a_large_carrier_tone():
    time_axis = np.arange(0, 62e-9, 5e-12)
    value = (1.8 + 2e-3 * np.cos(2 * np.pi * 100e6 * time_axis) + 0.5e-3 * np.sin(2 * np.pi * 200e6 * time_axis)
             + 30e-3 * np.sin(2 * np.pi * 2 * CARRIER * time_axis))
    phasors = refspur.harmonic_phasors(time_axis, value, 20e-9, 4, REF, 3)
    assert abs(phasors[0]) == pytest.approx(2e-3, rel=0.02)
    assert abs(phasors[1]) == pytest.approx(0.5e-3, rel=0.02)
    assert abs(phasors[2]) < 0.05e-3
    assert np.angle(phasors[0]) == pytest.approx(0.0, abs=0.05)
    assert np.angle(phasors[1]) == pytest.approx(-np.pi / 2, abs=0.05)


def test_ripple_window_outside_the_run_raises():
    time_axis = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(RunError):
        refspur.harmonic_phasors(time_axis, np.zeros_like(time_axis), 20e-9, 4, REF, 3)


def test_cycle_capacitance_reads_a_capacitor_and_not_a_resistor():
    time_axis, tank = fm_tank(0.0, 100e6, stop=4e-9, points_per_cycle=200)
    omega = 2 * np.pi * CARRIER
    voltage = 0.9 + 0.5 * tank
    capacitor = 40e-15 * 0.5 * omega * np.cos(omega * time_axis + 0.0)
    edges = refspur.crossings(time_axis, tank, 0.0, True)
    _, values = refspur.cycle_capacitance(time_axis, voltage, capacitor, edges)
    assert np.median(values) == pytest.approx(40e-15, rel=0.02)
    _, values = refspur.cycle_capacitance(time_axis, voltage, (voltage - 0.9) / 500.0, edges)
    assert np.max(np.abs(values)) < 0.5e-15
    _, values = refspur.cycle_capacitance(time_axis, voltage, -2 * capacitor, edges)
    assert np.median(values) == pytest.approx(-80e-15, rel=0.02)


@pytest.mark.parametrize("first, second", [(2e-15, 0.5e-15), (0.5e-15, 2e-15)])
def test_fitted_harmonics_separate_unequal_tones_in_either_order(first, second):
    times = np.sort(np.random.default_rng(3).uniform(20e-9, 60e-9, 117))
    values = 5e-12 + 1e-6 * (times - 20e-9) + first * np.cos(2 * np.pi * times / REF) + second * np.cos(4 * np.pi * times / REF)
    amplitudes = np.abs(refspur.fitted_harmonics(times, values, REF, 3))
    assert amplitudes[0] == pytest.approx(first, rel=0.01)
    assert amplitudes[1] == pytest.approx(second, rel=0.01)
    assert amplitudes[2] < 0.01e-15


def test_fitted_harmonics_refuse_too_few_or_garbled_samples():
    with pytest.raises(RunError):
        refspur.fitted_harmonics(np.arange(5.0), np.zeros(5), REF, 3)
    times = np.linspace(20e-9, 60e-9, 100)
    values = np.zeros(100)
    values[40] = np.nan
    with pytest.raises(RunError):
        refspur.fitted_harmonics(times, values, REF, 3)


@pytest.mark.parametrize("deviation", [0.4e6, 0.8e6])
def test_crossing_deviation_reads_a_known_fm(deviation):
    time_axis, tank = fm_tank(deviation, 100e6)
    edges = np.sort(np.concatenate([refspur.crossings(time_axis, tank, 0.0, True),
                                    refspur.crossings(time_axis, tank, 0.0, False)]))
    edges = edges[(edges >= 4e-9) & (edges <= 44e-9)]
    found, carrier = refspur.crossing_deviation(edges, REF, 3)
    assert carrier == pytest.approx(CARRIER, rel=1e-5)
    assert found[0] == pytest.approx(deviation, rel=0.03)
    assert found[1] < 0.03 * deviation


def test_parts_add_as_magnitudes_whatever_their_order_or_sign():
    level, total = refspur.spur_from_parts([1.2e6, -0.4e6], 100e6)
    assert total == pytest.approx(1.6e6)
    assert level == pytest.approx(20 * np.log10(0.008), abs=0.01)
    assert refspur.spur_from_parts([-0.4e6, 1.2e6], 100e6) == pytest.approx((level, total))
    assert refspur.spur_from_parts([0.8e6, 0.0], 100e6)[0] == pytest.approx(level - 6.02, abs=0.01)


def test_coarse_code_from_two_bands():
    # C grows by one unit a code: f = 1 / sqrt(a + b code), with the band edges of a 2.6 to 3.3 GHz bank
    inverse_low, inverse_high = 1 / 3.3e9 ** 2, 1 / 2.6e9 ** 2
    frequency = [1 / np.sqrt(inverse_low + (inverse_high - inverse_low) * code / 63) for code in refspur.BAND_CODES]
    target = 1 / np.sqrt(inverse_low + (inverse_high - inverse_low) * 37 / 63)
    assert refspur.coarse_for(frequency, target) == 37
    with pytest.raises(RunError):
        refspur.coarse_for(frequency[::-1], target)


def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "refspur.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "spur_dbc" not in result.stdout


def trapezoidal_tank(frequency, steps):
    """Lossless LC tank integrated by the trapezoidal rule over the given steps, as ngspice does."""
    omega = 2 * np.pi * frequency
    state = np.array([0.0, 1.0])
    values = [state[0]]
    for step in steps:
        system = np.array([[0.0, omega], [-omega, 0.0]])
        left = np.eye(2) - step / 2 * system
        right = np.eye(2) + step / 2 * system
        state = np.linalg.solve(left, right @ state)
        values.append(state[0])
    return np.concatenate([[0.0], np.cumsum(steps)]), np.array(values)


def test_trapezoidal_lag_from_a_step_pattern_is_not_read_as_fm():
    # every reference period runs 2 ns at a quarter of the step, as around the divider's edges
    frequency = 2.9e9
    coarse = 1 / (frequency * 36)
    steps = []
    elapsed = 0.0
    while elapsed < 42e-9:
        step = coarse / 4 if (elapsed % REF) < 2e-9 else coarse
        steps.append(step)
        elapsed += step
    time_axis, tank = trapezoidal_tank(frequency, np.array(steps))
    raw = np.sort(np.concatenate([refspur.crossings(time_axis, tank, 0.0, True),
                                  refspur.crossings(time_axis, tank, 0.0, False)]))
    raw = raw[(raw >= 10e-9) & (raw <= 40e-9)]
    fake, _ = refspur.crossing_deviation(raw, REF, 3)
    assert fake[0] > 300e3
    corrected = refspur.tank_crossings(time_axis, tank, frequency, 10e-9, 40e-9)
    left, carrier = refspur.crossing_deviation(corrected, REF, 3)
    assert np.max(left) < 0.05 * fake[0]
    assert carrier == pytest.approx(frequency, rel=2e-5)
    assert refspur.tank_frequency(time_axis, tank, 10e-9, 40e-9) == pytest.approx(frequency, rel=2e-5)


def square(time_axis, first_rise, period=REF, edge=100e-12):
    phase = np.mod(time_axis - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return 1.8 * (rising - falling)


def write_divider_run(path, ripple_vss=1e-3, load_swing=50e-18, lag=0.2e-9):
    time_axis = np.arange(0, 32.5e-9, 4e-12)
    omega = 2 * np.pi * CARRIER
    reference = 2 * np.pi * 100e6 * time_axis
    load = 100e-15 + load_swing * np.cos(reference)
    tank_p = 0.65 + 0.5 * np.sin(omega * time_axis)
    tank_n = 0.65 - 0.5 * np.sin(omega * time_axis)
    waves = {"tank_p": tank_p, "tank_n": tank_n,
             "kick_p": load * 0.5 * omega * np.cos(omega * time_axis),
             "kick_n": -load * 0.5 * omega * np.cos(omega * time_axis),
             "vdda": 1.8 + 0.2e-3 * np.cos(reference), "vss": ripple_vss * np.cos(reference) + 0.5e-3 * np.sin(5 * reference),
             "vddd": np.full_like(time_axis, 1.8), "vddq": np.full_like(time_axis, 1.8),
             "fb": square(time_axis, 2.3e-9 + lag), "clk_ref": square(time_axis, 2.5e-9),
             "dly_p": square(time_axis, 2.5e-9 + lag), "dly_n": 1.8 - square(time_axis, 2.5e-9 + lag)}
    columns = []
    for name in refspur.AGGRESSOR_WAVES:
        columns += [time_axis, waves[name]]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("ripple, load_swing, lag", [(1e-3, 50e-18, 0.2e-9), (2e-3, 25e-18, -0.3e-9)])
def test_divider_run_gives_its_ripple_kick_and_alignment(tmp_path, ripple, load_swing, lag):
    path = tmp_path / "waves.data"
    write_divider_run(path, ripple, load_swing, lag)
    result = refspur.ripple_and_kick(path, running=False)
    assert abs(result["ripple"]["vss"][0]) == pytest.approx(ripple, rel=0.02)
    assert abs(result["ripple"]["vss"][4]) == pytest.approx(0.5e-3, rel=0.02)
    assert abs(result["ripple"]["vdda"][0]) == pytest.approx(0.2e-3, rel=0.02)
    assert result["kick_farad"][0] == pytest.approx(2 * load_swing, rel=0.05)
    side = 2 / (2 * np.pi * CARRIER) ** 2 / 1e-9
    assert result["kick_hz"][0] == pytest.approx(CARRIER * 2 * load_swing / (4 * side), rel=0.05)
    assert result["alignment_s"] == pytest.approx(lag, abs=10e-12)
    assert "tank_hz" not in result


def test_divider_run_garbled_or_short_fails(tmp_path):
    path = tmp_path / "waves.data"
    write_divider_run(path)
    table = np.loadtxt(path)
    np.savetxt(path, table[:, :-2])
    with pytest.raises(refspur.WaveError):
        refspur.ripple_and_kick(path, running=False)
    np.savetxt(path, table[table[:, 0] < 25e-9])
    with pytest.raises(RunError):
        refspur.ripple_and_kick(path, running=False)
