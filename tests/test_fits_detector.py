from pathlib import Path

import numpy as np
import pytest

from model.fits import detector
from model.fits.common import RunError


def test_bracket_in_any_order():
    errors = np.array([3, -5, 1, -1, 5]) * 1e-12
    early = np.array([False, True, False, True, False])
    assert detector.bracket(errors, early) == pytest.approx((-1e-12, 1e-12))
    order = np.argsort(-errors)
    assert detector.bracket(errors[order], early[order]) == pytest.approx((-1e-12, 1e-12))


def test_bracket_with_wrong_sign_fails():
    with pytest.raises(RunError):
        detector.bracket(np.array([-1, 1]) * 1e-12, np.array([False, True]))
    with pytest.raises(RunError):
        detector.bracket(np.array([-1, 1]) * 1e-12, np.array([True, True]))


def test_bracket_encloses_disagreeing_decisions():
    errors = np.array([-3, -1, -0.2, 0.1, 0.3, 2]) * 1e-12
    early = np.array([True, True, False, True, False, False])
    assert detector.bracket(errors, early) == pytest.approx((-1e-12, 0.3e-12))
    assert detector.bracket(errors[::-1], early[::-1]) == pytest.approx((-1e-12, 0.3e-12))


def test_bracket_with_disagreement_at_the_end_fails():
    errors = np.array([-3, -1, 0.5, 1]) * 1e-12
    early = np.array([True, False, False, True])
    with pytest.raises(RunError):
        detector.bracket(errors, early)
    with pytest.raises(RunError):
        detector.bracket(errors[:3], early[:2])
    with pytest.raises(RunError):
        detector.bracket(np.array([-1, np.nan, 1]) * 1e-12, np.array([True, True, False]))


def test_cycle_skew_carries_the_last_step_on():
    assert detector.cycle_skew(2e-12, 3) == pytest.approx([2e-12] * 3)
    assert detector.cycle_skew([1e-12, 2e-12], 4) == pytest.approx([1e-12, 2e-12, 3e-12, 4e-12])
    assert detector.cycle_skew([2e-12, 1e-12], 3) == pytest.approx([2e-12, 1e-12, 0.0], abs=1e-18)
    assert detector.cycle_skew([1e-12, 2e-12, 3e-12], 2) == pytest.approx([1e-12, 2e-12])
    with pytest.raises(RunError):
        detector.cycle_skew([np.nan], 2)


def test_next_skew_keeps_the_buffer_drift_per_cycle():
    # path of 790 ps behind a buffer whose delay falls by 0.8 ps a cycle
    buffer = np.array([134.4, 133.6, 132.8, 132.0, 131.2]) * 1e-12
    path = 790e-12
    skew = np.full(5, 655e-12)
    placed = np.array([-17, -17, -14, -16, -15]) * 1e-12
    errors = placed - skew + path - buffer
    found = detector.next_skew(skew, placed, errors, buffer)
    assert found == pytest.approx(path - buffer, abs=1e-16)
    assert placed - found + path - buffer == pytest.approx(placed, abs=1e-16)
    assert detector.next_skew(skew[::-1], placed[::-1], errors[::-1], buffer[::-1]) == pytest.approx(
        path - buffer[::-1], abs=1e-16)
    with pytest.raises(RunError):
        detector.next_skew(skew, placed[:4], errors, buffer)


def test_unresolved_span():
    errors = np.array([-3, -2, -1.5, -1.2, -1, 0]) * 1e-12
    resolution = np.array([1, 2, np.nan, np.nan, 3, 1]) * 1e-10
    assert detector.unresolved_span(errors, resolution) == pytest.approx(1e-12)
    with pytest.raises(RunError):
        detector.unresolved_span(errors[:3], resolution[:3])


def test_alternating_order():
    assert detector.alternating(5) == [0, 4, 1, 3, 2]
    assert detector.alternating(4) == [0, 3, 1, 2]


def test_check_errors_put_each_probe_after_the_other_side():
    found = detector.check_errors(-15e-12, 1.2e-12, 0.3e-12)
    assert found == pytest.approx(np.array([-13.8, -15.3, -16.2, -14.7]) * 1e-12)
    with pytest.raises(RunError):
        detector.check_errors(0.0, 0.2e-12, 0.3e-12)
    with pytest.raises(RunError):
        detector.check_errors(0.0, 1.2e-12, -0.3e-12)


def test_reference_wave_starts_at_its_mean():
    wave = detector.reference_wave(25e-9)
    values = [float(item) for item in wave[4:-1].split()]
    assert values[1] == pytest.approx(0.9)
    assert values[5] == 0.0


def ramp(time, rise, fall=None, edge=30e-12):
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    return up if fall is None else up - np.clip((time - fall) / edge + 0.5, 0, 1)


def write_cycles(path, errors, early, resolution):
    """Waves as the detector run writes them, with known errors, decisions and resolution times."""
    vdd = 1.8
    time = np.arange(0, detector.REF_START + len(errors) * detector.PERIOD + 5e-9, 2e-12)
    clock = np.zeros_like(time)
    dly = np.zeros_like(time)
    early_wave = np.zeros_like(time)
    set_b = np.full_like(time, vdd)
    rst_b = np.full_like(time, vdd)
    for cycle, (error, decision, settle) in enumerate(zip(errors, early, resolution)):
        edge = detector.REF_START + cycle * detector.PERIOD
        clock += ramp(time, edge, edge + detector.PERIOD / 2)
        dly += ramp(time, edge + error, edge + error + 4e-9)
        falling = set_b if decision else rst_b
        # the falling output passes SPLIT of the supply exactly at the resolution time
        falling -= vdd * np.clip((time - edge - settle) / 30e-12 + detector.SPLIT, 0, 1) * (time < edge + 4.9e-9)
        after = time >= edge + settle
        early_wave = np.where(after, float(decision), early_wave)
    columns = [clock * vdd, vdd * dly, vdd * (1 - dly), vdd * early_wave, vdd * (1 - early_wave), set_b, rst_b]
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table)


def test_measure_cycles_on_synthetic_waves(tmp_path):
    errors = np.array([-3e-12, 2e-12, -1e-12])
    early = np.array([True, False, True])
    resolution = np.array([60e-12, 80e-12, 120e-12])
    write_cycles(tmp_path / "detector.data", errors, early, resolution)
    found_errors, found_early, found_resolution, clock_edges = detector.measure_cycles(tmp_path / "detector.data",
                                                                                        1.8, 3)
    assert found_errors == pytest.approx(errors, abs=0.05e-12)
    assert found_early.tolist() == early.tolist()
    assert found_resolution == pytest.approx(resolution, abs=1e-12)
    assert clock_edges == pytest.approx(detector.REF_START + detector.PERIOD * np.arange(3), abs=0.05e-12)


def test_measure_cycles_with_too_few_edges_fails(tmp_path):
    write_cycles(tmp_path / "detector.data", np.array([1e-12]), np.array([True]), np.array([60e-12]))
    with pytest.raises(RunError):
        detector.measure_cycles(tmp_path / "detector.data", 1.8, 3)


class FakeBench:
    """Stands in for the transient: a buffer that drifts, a DTC path and a detector given as a function."""

    def __init__(self, decide, resolve=lambda error: 30e-12):
        self.decide, self.resolve = decide, resolve
        self.fb_edges = None
        self.names, self.late_margins = [], []

    def deck(self, corner, fb_edges, stop, max_step, precise):
        self.fb_edges = np.asarray(fb_edges)
        last_edge = detector.REF_START + detector.PERIOD * (len(fb_edges) - 1)
        self.late_margins.append(stop - last_edge - detector.SAMPLE_AFTER)
        return ""

    def run(self, corner, name, deck):
        self.names.append(name)
        return "", 1.0

    def measure(self, path, vdd, count, window=1e-9):
        cycles = np.arange(count)
        clock = detector.REF_START + detector.PERIOD * cycles + 134.4e-12 - 0.8e-12 * cycles
        errors = self.fb_edges[:count] + 790e-12 - clock
        early = []
        for error in errors:
            early.append(self.decide(error, early[-1] if early else None))
        early = np.array(early)
        resolution = np.array([self.resolve(error) for error in errors])
        return errors, early, resolution, clock


def fit_with(monkeypatch, bench):
    monkeypatch.setattr(detector, "detector_deck", bench.deck)
    monkeypatch.setattr(detector.ngspice, "run_ngspice", bench.run)
    monkeypatch.setattr(detector, "measure_cycles", bench.measure)
    corner = detector.ngspice.Corner(name="tt_27C_1v80", header=Path("header.spice"), netlist=Path("cells.spice"),
                                     folder=Path("."), vdd=1.8)
    return detector.fit_detector(corner)


def test_fit_zooms_to_its_resolution(monkeypatch):
    bench = FakeBench(lambda error, previous: error < -15.3e-12)
    fit = fit_with(monkeypatch, bench)
    assert fit.stop == "resolution"
    assert fit.fine_runs <= 4
    assert fit.metastable_window_s <= detector.RESOLUTION
    assert fit.offset_s == pytest.approx(-15.3e-12, abs=detector.RESOLUTION / 2)
    assert fit.unresolved == 0


def test_fit_keeps_a_wide_window(monkeypatch):
    # detectors that hold their last decision for 0.2 to 2 ps either way
    for hold in (0.2e-12, 0.5e-12, 1e-12, 2e-12):
        def decide(error, previous):
            shift = 0.0 if previous is None else (hold if previous else -hold)
            return error < -15.3e-12 + shift
        fit = fit_with(monkeypatch, FakeBench(decide))
        # within the spacing of the check's points of the 2 * hold band
        assert 1.5 * hold <= fit.metastable_window_s <= 8 * hold
        assert fit.stop in ("widened", "still_widening")


def test_fit_keeps_unresolved_cycles(monkeypatch):
    bench = FakeBench(lambda error, previous: error < -15.3e-12,
                      resolve=lambda error: np.nan if abs(error + 15.3e-12) < 1e-12 else 30e-12)
    fit = fit_with(monkeypatch, bench)
    assert fit.unresolved > 0
    assert fit.metastable_window_s >= 2e-12


def test_one_coarse_sweep_finds_the_flips_seen_so_far(monkeypatch):
    for flip in (-9.8e-12, -12.8e-12, -16.9e-12, -18.7e-12, -28.9e-12):
        bench = FakeBench(lambda error, previous: error < flip)
        fit = fit_with(monkeypatch, bench)
        assert [name for name in bench.names if "coarse" in name] == ["detector_coarse0"]
        assert fit.offset_s == pytest.approx(flip, abs=detector.RESOLUTION / 2)


def test_every_run_reaches_its_last_sample(monkeypatch):
    bench = FakeBench(lambda error, previous: error < -15.3e-12)
    fit_with(monkeypatch, bench)
    assert len(bench.late_margins) == len(bench.names) > 3
    assert 0 < min(bench.late_margins) <= max(bench.late_margins) < 0.5e-9


def test_deck_loads_clk_ref_as_the_analog_top_does(tmp_path, monkeypatch):
    from model.fits import common
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    corner = detector.ngspice.Corner("tt_27C_1v80", header, tmp_path / "cells.spice", tmp_path, 1.8)
    deck = detector.detector_deck(corner, [1e-9], 12e-9, 10e-12, True)
    assert "\ncw_clk_ref clk_ref vss 10f\n" in deck
    assert deck.index("cw_clk_ref") < deck.index(".control")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "plumb_edge.spice").write_text(
        ".subckt other clk_ref vss\ncw_clk_ref clk_ref vss 3f\n.ends other\n"
        ".subckt plumb_edge clk_ref\n+ vss\ncw_clk_ref clk_ref vss 7f\n.ends plumb_edge\n")
    monkeypatch.setattr(common, "ROOT", tmp_path)
    deck = detector.detector_deck(corner, [1e-9], 12e-9, 10e-12, True)
    assert "\ncw_clk_ref clk_ref vss 7f\n" in deck and "10f" not in deck.split(".control")[0].split("ref_buffer")[1]


def test_top_without_the_clk_ref_wire_load_fails(tmp_path, monkeypatch):
    from model.fits import common
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "plumb_edge.spice").write_text(
        ".subckt dco clk_ref vss\ncw_clk_ref clk_ref vss 3f\n.ends dco\n.subckt plumb_edge clk_ref vss\ncw_fb fb vss 10f\n.ends\n")
    monkeypatch.setattr(common, "ROOT", tmp_path)
    with pytest.raises(RunError):
        common.top_wire_load("clk_ref")
    with pytest.raises(RunError):
        common.top_wire_load("nonet")
