import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import phases_mismatch as pm  # noqa: E402

HALF = 166.667


def spacings_for(errors):
    """Spacings that put phases 0 to 3 at these lateness errors (phase 0 first)."""
    times = np.arange(5) * HALF + np.concatenate([errors, [errors[0]]])
    return np.diff(times)


def write_sample(top, bench, seed, figures, mismatch=True):
    run = top / "spec" / bench / f"tt_27C_1v80_sample_{seed}"
    run.mkdir(parents=True)
    switch = 1 if mismatch else 0
    (run / "run.sp").write_text(f"* run\n.param MC_MM_SWITCH={switch}\n.option seed={seed} \n")
    (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return run


def phases_figures(errors, delays, cpu=60.0):
    figures = {f"spacing{k}_ps": value for k, value in enumerate(spacings_for(errors))}
    figures.update({f"fb_delay_ph{k}_ps": value for k, value in enumerate(delays)})
    figures.update(count_errors=0, cpu_s=cpu)
    return figures


def test_phase_errors_from_known_spacings():
    errors = np.array([0.0, 2.0, -1.5, 3.0])
    assert pm.phase_errors(spacings_for(errors)) == pytest.approx(errors - errors[0], abs=1e-9)
    # a late phase 1 must read late, never early
    assert pm.phase_errors([170.0, 163.333, 166.667, 166.667])[1] == pytest.approx(3.333, abs=1e-3)


def test_largest_difference_either_order():
    assert pm.largest_difference(np.array([0.0, 4.0, -2.0, 1.0])) == pytest.approx(6.0)
    assert pm.largest_difference(np.array([0.0, -2.0, 4.0, 1.0])) == pytest.approx(6.0)


def test_pair_sigma_of_one_moving_phase():
    # phase 2 alone moves by +-1, so three of the six pairs vary by 1 and three not at all
    errors = np.zeros((4, 4))
    errors[:, 2] = [1.0, -1.0, 1.0, -1.0]
    pooled, worst = pm.pair_sigma(errors)
    assert worst == pytest.approx(np.std([1, -1, 1, -1], ddof=1))
    assert pooled == pytest.approx(worst * np.sqrt(0.5))


def test_pedestal_takes_the_latest_phase():
    errors = np.zeros((3, 4))
    errors[:, 1] = [5.0, 5.0, 5.0]
    errors[:, 3] = [1.0, 2.0, 3.0]
    assert pm.pedestal(errors) == pytest.approx(max(5.0, 2.0 + 3.0))
    assert pm.pedestal(errors[:, [0, 3, 2, 1]]) == pytest.approx(pm.pedestal(errors))
    assert pm.pedestal(-np.abs(errors) - 10) == 0.0


def test_converter_sigma_is_twin_spread_over_root_two():
    twins = np.array([[1.0, 0.0, -4.0, 0.0], [-1.0, 0.0, -6.0, 0.0], [1.0, 0.0, -4.0, 0.0], [-1.0, 0.0, -6.0, 0.0]])
    # offsets of each position are removed, so position 2's -5 ps mean does not count
    assert pm.converter_sigma(twins) == pytest.approx(np.sqrt(2 * np.var([1, -1, 1, -1], ddof=1) / 4 / 2))


def test_report_from_sample_folders(tmp_path):
    rng = np.random.default_rng(3)
    for seed in range(1, 9):
        errors = np.concatenate([[0.0], rng.normal(0, 2.0, 3)])
        write_sample(tmp_path / "phases", "phases", seed, phases_figures(errors, [158.0, 157.5, 157.7, 160.1]))
    for seed in range(1, 5):
        figures = {f"spacing{k}_ps": value for k, value in enumerate(spacings_for([0.0, seed, -seed, 0.5]))}
        figures.update({f"twin{k}_ps": 0.1 * seed * (-1) ** k for k in range(4)})
        write_sample(tmp_path / "converter", "converter", seed, figures)
    out = tmp_path / "phases-mismatch.md"
    assert pm.main(["--phases", str(tmp_path / "phases"), "--converter", str(tmp_path / "converter"),
                    "--converter-samples", "4", "--out", str(out)]) == 0
    text = out.read_text()
    assert "seeds 1 to 8" in text and "seeds 1 to 4" in text
    assert "| 1 | " in text and "| 8 | " in text
    # the feedback difference carries ph3's extra 2 ps of selector delay
    rows = [pm.phases_samples(tmp_path / "phases", "tt_27C_1v80")[0]]
    assert rows[0]["feedback"][3] - rows[0]["phases"][3] == pytest.approx(160.1 - 158.0)


def test_wrong_count_of_samples_fails(tmp_path, capsys):
    for seed in range(1, 4):
        write_sample(tmp_path, "phases", seed, phases_figures([0, 1, 2, 3], [1, 1, 1, 1]))
    assert pm.main(["--phases", str(tmp_path)]) == 1
    assert "3 phases samples found, 8 expected" in capsys.readouterr().err


def test_missing_garbled_or_nominal_input_fails(tmp_path):
    with pytest.raises(pm.SampleError):
        pm.phases_samples(tmp_path, "tt_27C_1v80")
    figures = phases_figures([0, 1, 2, 3], [1, 1, 1, 1])
    del figures["spacing2_ps"]
    write_sample(tmp_path / "a", "phases", 1, figures)
    with pytest.raises(pm.SampleError, match="spacing2_ps"):
        pm.phases_samples(tmp_path / "a", "tt_27C_1v80")
    figures = phases_figures([0, 1, 2, 3], [1, 1, 1, 1])
    figures["spacing1_ps"] = "nan"
    write_sample(tmp_path / "b", "phases", 1, figures)
    with pytest.raises(pm.SampleError, match="not finite"):
        pm.phases_samples(tmp_path / "b", "tt_27C_1v80")
    figures["spacing1_ps"] = "1.2.3"
    write_sample(tmp_path / "c", "phases", 1, figures)
    with pytest.raises(pm.SampleError, match="not a number"):
        pm.phases_samples(tmp_path / "c", "tt_27C_1v80")
    write_sample(tmp_path / "d", "phases", 1, phases_figures([0, 1, 2, 3], [1, 1, 1, 1]), mismatch=False)
    with pytest.raises(pm.SampleError, match="not a mismatch sample"):
        pm.phases_samples(tmp_path / "d", "tt_27C_1v80")


def test_miscounted_sample_fails(tmp_path):
    figures = phases_figures([0, 1, 2, 3], [1, 1, 1, 1])
    figures["count_errors"] = 2
    write_sample(tmp_path, "phases", 1, figures)
    with pytest.raises(pm.SampleError, match="miscounted"):
        pm.phases_samples(tmp_path, "tt_27C_1v80")


def test_sample_that_printed_nothing_is_listed_and_fails(tmp_path, capsys):
    for seed in range(1, 9):
        figures = phases_figures([0, seed * 0.1, 2, 3], [1, 1, 1, 1]) if seed != 2 else {}
        write_sample(tmp_path, "phases", seed, figures)
    out = tmp_path / "phases-mismatch.md"
    assert pm.main(["--phases", str(tmp_path), "--out", str(out)]) == 1
    text = out.read_text()
    assert "| 2 | did not run |" in text
    assert "seed 2:" in text
    assert "sample 2 failed" in capsys.readouterr().err
