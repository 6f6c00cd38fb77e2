import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from plots import tuning_bands  # noqa: E402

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
