import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from plots import (phase_noise_by_source, plot_lock_trace, plot_phase_noise, read_lock_trace,  # noqa: E402
                   state_spans, tuning_bands)

CASES = Path(__file__).resolve().parent / "cases" / "plots"
RATE = 100e6

HEADER = "Index   band_top        band_bottom     \n" + "-" * 80 + "\n"


def test_band_table_over_two_pages(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\n" + HEADER + "0\t3.30e+09\t3.25e+09\n1\t3.28e+09\t3.23e+09\n\nmore\n" + HEADER + "2\t3.26e+09\t3.21e+09\n")
    codes, top, bottom = tuning_bands(log)
    assert codes == [0, 1, 2]
    assert top == pytest.approx([3.30e9, 3.28e9, 3.26e9])
    assert bottom[2] == pytest.approx(3.21e9)


def test_missing_or_broken_table_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no table here\n")
    with pytest.raises(SystemExit):
        tuning_bands(log)
    log.write_text(HEADER + "0\t3.30e+09\t3.25e+09\n2\t3.26e+09\t3.21e+09\n")
    with pytest.raises(SystemExit):
        tuning_bands(log)


def png_size(path):
    with open(path, "rb") as stream:
        return struct.unpack(">II", stream.read(24)[16:24])


def write_spectra(path, level=1e-30, without=None, leave_out=None):
    """Flat time-error spectra at the reference rate. without maps a source to its run's share of the total."""
    frequency = np.fft.rfftfreq(2**17, 1 / RATE)
    shares = {"dco": 1.0, "tail": 0.5, "reference": 0.75, "dtc_detector": 0.9, **(without or {})}
    runs = {"all": level, "noiseless": 0.1 * level}
    runs.update({f"without_{source}": share * level for source, share in shares.items()})
    columns = {}
    for name, value in runs.items():
        if name != leave_out:
            columns[name] = np.full(frequency.size, value)
            columns[f"{name}_hz"] = frequency
    np.savez_compressed(path, **columns)
    return path


def test_flat_time_error_gives_known_phase_noise(tmp_path):
    noise = phase_noise_by_source(write_spectra(tmp_path / "jitter_spectra.npz"))
    # 10 log10(1e-30 (2 pi 2.94e9)^2 / 2)
    assert noise["all"] == pytest.approx(np.full(noise["all"].size, -97.68), abs=0.1)
    assert noise["noiseless"] == pytest.approx(np.full(noise["all"].size, -107.68), abs=0.1)
    tail, clipped = noise["parts"]["tail"]
    assert tail == pytest.approx(np.full(tail.size, -100.69), abs=0.1)
    assert not clipped.any()
    assert noise["frequency"][0] > 10e3 and noise["frequency"][-1] < 50e6


def test_carrier_scales_phase_noise(tmp_path):
    noise = phase_noise_by_source(write_spectra(tmp_path / "jitter_spectra.npz"), carrier_hz=2 * 2.94e9)
    assert noise["all"][0] == pytest.approx(-97.68 + 6.02, abs=0.1)


def test_bins_follow_the_slope(tmp_path):
    frequency = np.fft.rfftfreq(2**17, 1 / RATE)
    spectrum = np.zeros(frequency.size)
    spectrum[1:] = 1e-22 / frequency[1:] ** 2
    columns = {}
    for name in ["all", "noiseless", "without_dco", "without_tail", "without_reference", "without_dtc_detector"]:
        columns[name], columns[f"{name}_hz"] = spectrum, frequency
    np.savez_compressed(tmp_path / "jitter_spectra.npz", **columns)
    level = phase_noise_by_source(tmp_path)["all"]
    assert level[10] - level[0] == pytest.approx(-20, abs=0.3)
    assert level[30] - level[20] == pytest.approx(-20, abs=0.3)


def test_source_equal_to_total_is_clipped(tmp_path):
    noise = phase_noise_by_source(write_spectra(tmp_path / "jitter_spectra.npz", without={"dco": 1.0, "tail": 1.2}))
    for source in ("dco", "tail"):
        level, clipped = noise["parts"][source]
        assert clipped.all()
        assert level == pytest.approx(np.full(level.size, -180.0))
    assert not noise["parts"]["reference"][1].any()


def test_missing_run_or_garbled_spectra_fail(tmp_path):
    with pytest.raises(SystemExit):
        phase_noise_by_source(write_spectra(tmp_path / "jitter_spectra.npz", leave_out="without_reference"))
    with pytest.raises(SystemExit):
        phase_noise_by_source(tmp_path / "nothing.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("all,all_hz\n1,2\n")
    with pytest.raises(SystemExit):
        phase_noise_by_source(garbled)


def test_phase_noise_plot_is_small(tmp_path):
    write_spectra(tmp_path / "jitter_spectra.npz", without={"dco": 1.0})
    out = tmp_path / "phase_noise.png"
    plot_phase_noise(tmp_path, out)
    assert png_size(out) == (900, 500)
    assert out.stat().st_size < 150_000


def test_lock_trace_spans():
    trace = read_lock_trace(CASES / "lock_trace.csv")
    assert trace["time_us"][-1] == pytest.approx(30.0)
    assert trace["lock"].tolist()[-3:] == [0, 1, 1]
    spans = state_spans(trace["time_us"], trace["state"])
    assert [span[0] for span in spans] == ["RESTART", "BAND", "FREQ", "PHASE", "NORMAL", "LOCKED"]
    assert spans[1][1:] == pytest.approx((0.05, 10.29))
    assert spans[3][1:] == pytest.approx((15.26, 21.66))
    assert spans[-1][1:] == pytest.approx((26.78, 30.0))


def test_lock_trace_plot_is_small(tmp_path):
    shutil.copy(CASES / "lock_trace.csv", tmp_path)
    out = tmp_path / "lock_transient.png"
    plot_lock_trace(tmp_path, out)
    assert png_size(out) == (900, 500)
    assert out.stat().st_size < 150_000


def test_broken_lock_trace_fails(tmp_path):
    lines = (CASES / "lock_trace.csv").read_text().splitlines()
    trace = tmp_path / "lock_trace.csv"

    trace.write_text("\n".join(line.rsplit(",", 1)[0] for line in lines) + "\n")
    with pytest.raises(SystemExit):
        read_lock_trace(trace)

    trace.write_text("\n".join([lines[0], lines[1], lines[2].replace("3400.0", "3.4e+3.0")]) + "\n")
    with pytest.raises(SystemExit):
        read_lock_trace(trace)

    trace.write_text(lines[0] + "\n")
    with pytest.raises(SystemExit):
        read_lock_trace(trace)

    with pytest.raises(SystemExit):
        read_lock_trace(tmp_path / "missing.csv")
