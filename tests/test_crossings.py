import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


# figure lines

def test_figure_line_with_ranges_and_a_shortened_tail():
    figures = crossings.parse_figures("f_low_ghz=2.4472, i_unit_ua=31.11..31.138, swing_v=1.974 and 4 more")
    assert figures == {"f_low_ghz": "2.4472", "i_unit_ua": "31.11..31.138", "swing_v": "1.974"}


@pytest.mark.parametrize("text", ["ngspice stopped with an error; see run.log", "f_low_ghz=2.4, =3", "a=1, b="])
def test_garbled_figure_line_raises(text):
    with pytest.raises(ValueError):
        crossings.parse_figures(text)


def test_value_range_takes_either_order():
    assert crossings.value_range("31.138..31.11") == (31.11, 31.138)
    assert crossings.value_range("31.11..31.138") == (31.11, 31.138)
    assert crossings.value_range("-72.5") == (-72.5, -72.5)
    for text in ["none", "1..2..3", "", "nan"]:
        with pytest.raises(ValueError):
            crossings.value_range(text)


def test_deck_figures_collect_repeats_as_a_range():
    text = "i_unit_ua = 63.755\nnoise line\ni_unit_ua = 63.471\nstart_ok = 1\nt = 3 targ=2\n"
    assert crossings.deck_figures(text) == {"i_unit_ua": "63.471..63.755", "start_ok": "1"}


def test_figure_line_at_one_point_of_a_grid():
    text = ("div2 ss_n40C_1v71 temp=-40.0 vdd=1.71: div_ok_2g94=1, phase_spacing_min_ps=169.99\n"
            "row div2_divides_low, met on the schematic: 1 (at least 1) at ss_n40C_1v71 temp=-40.0 vdd=1.71\n")
    figures, fault, rows = crossings.parse_log(text, "div2", "ss_n40C_1v71")
    assert figures == {"div_ok_2g94": "1", "phase_spacing_min_ps": "169.99"}
    assert fault == ""
    assert [row["row"] for row in rows] == ["div2_divides_low"]


def test_several_points_at_one_crossing_give_no_figure():
    text = ("div2 ss_n40C_1v71 temp=-40 vdd=1.71: div_ok_2g5=1\n"
            "div2 ss_n40C_1v71 temp=125 vdd=1.71: div_ok_2g5=0\n")
    figures, fault, rows = crossings.parse_log(text, "div2", "ss_n40C_1v71")
    assert figures is None
    assert "2 runs at this crossing" in fault


def test_a_grid_bench_runs_at_the_crossings_own_point(monkeypatch, tmp_path):
    seen = []

    class Done(Exception):
        pass

    def popen(command, **kwargs):
        seen.append(command)
        raise Done

    monkeypatch.setattr(crossings.subprocess, "Popen", popen)
    for bench, corner in [("div2", "ff_125C_1v71"), ("dco", "ff_125C_1v71")]:
        with pytest.raises(Done):
            crossings.run_one(corner, bench, top=tmp_path)
    assert seen[0][seen[0].index("--at") + 1:seen[0].index("--at") + 4] == ["temp=125", "--at", "vdd=1.71"]
    assert "--at" not in seen[1]


# bench flags

@pytest.mark.parametrize("value", ["0..1", "1..0"])
def test_min_flag_takes_the_least_of_a_range(value):
    assert crossings.judge({"start_ok": value}, "start_ok", "min", 1)[2] is False
    assert crossings.judge({"start_ok": "1"}, "start_ok", "min", 1)[2] is True


@pytest.mark.parametrize("value", ["0..2", "2..0"])
def test_max_flag_takes_the_greatest_of_a_range(value):
    assert crossings.judge({"count_error": value}, "count_error", "max", 0)[2] is False
    assert crossings.judge({"count_error": "0"}, "count_error", "max", 0)[2] is True


def test_decap_settling_against_one_reference_period():
    name, kind, limit = crossings.OWN_CHECKS["decap"][0]
    assert crossings.judge({name: "6.2"}, name, kind, limit)[2] is True
    assert crossings.judge({name: "12.4"}, name, kind, limit)[2] is False


def test_missing_or_unmeasured_flag_is_missed():
    assert crossings.judge({}, "start_ok", "min", 1) == ("not printed", "at least 1", False)
    assert crossings.judge({"grow_ns": "none"}, "grow_ns", "present", None)[2] is False
    assert crossings.judge({"grow_ns": "41.3"}, "grow_ns", "present", None)[2] is True


# whole runs

def test_met_rows_are_read_from_signoff():
    result = crossings.read_run(CASES / "ss_n40C_1v71", "ss_n40C_1v71", "dco")
    assert result["state"] == "met"
    assert [line["what"] for line in result["lines"]] == ["row dco_low_edge", "row dco_high_edge",
                                                          "row dco_band_overlap"]
    assert result["lines"][0]["value"] == "2.447196 GHz"
    assert result["lines"][0]["limit"] == "at most 2.88"
    assert result["figures"]["f_high_ghz"] == "3.1839"
    assert result["cpu_s"] == pytest.approx(170.7)


def test_missed_row_is_a_miss_not_a_failure():
    result = crossings.read_run(CASES / "ff_125C_1v71", "ff_125C_1v71", "dco")
    assert result["state"] == "missed"
    assert result["reason"] == "row dco_high_edge 2.951213 GHz (at least 3)"


def test_missed_bench_flag():
    result = crossings.read_run(CASES / "ss_n40C_1v71", "ss_n40C_1v71", "bias")
    assert result["state"] == "missed"
    assert "start_ok 0 (at least 1)" in result["reason"]


def test_failed_run_gives_the_logs_reason():
    result = crossings.read_run(CASES / "ff_125C_1v71", "ff_125C_1v71", "div2")
    assert result["state"] == "failed"
    assert result["reason"].startswith("ngspice stopped with an error")
    assert "out of interval" in result["reason"]


def test_run_without_output_is_not_run():
    result = crossings.read_run(CASES / "ss_n40C_1v71", "ss_n40C_1v71", "window_counter")
    assert result["state"] == "not run"


def test_figures_of_another_corner_are_not_taken(tmp_path):
    (tmp_path / "dco.log").write_text((CASES / "ss_n40C_1v71" / "dco.log").read_text())
    (tmp_path / "dco.json").write_text('{"exit": 0, "cpu_s": 1}\n')
    assert crossings.read_run(tmp_path, "ff_125C_1v71", "dco")["state"] == "failed"


# document and exit status

def test_document_lists_every_miss_and_failure(tmp_path):
    corners, benches = ["ss_n40C_1v71", "ff_125C_1v71"], ["dco", "bias", "div2"]
    results = crossings.report(corners, benches, top=CASES, path=tmp_path / "crossings.md")
    text = (tmp_path / "crossings.md").read_text()
    assert [result["state"] for result in results] == ["met", "missed", "not run", "missed", "not run", "failed"]
    assert "| dco | met | missed |" in text
    assert "- dco at ff_125C_1v71, missed: row dco_high_edge 2.951213 GHz (at least 3)." in text
    assert "- div2 at ff_125C_1v71, failed: ngspice stopped" in text
    assert "written by `make crossings`" in text


def test_report_fails_while_a_run_is_missing_or_broken(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "TOP", CASES)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc").mkdir()
    assert crossings.main(["report", "--corner", "ss_n40C_1v71", "--bench", "dco"]) == 0
    assert crossings.main(["report", "--corner", "ss_n40C_1v71", "--bench", "dco", "--bench", "bias"]) == 0
    assert crossings.main(["report", "--corner", "ff_125C_1v71", "--bench", "div2"]) == 1
    assert crossings.main(["report", "--corner", "ss_n40C_1v71", "--bench", "window_counter"]) == 1


def test_crossing_point_reads_the_configuration_and_refuses_an_unknown_one():
    assert crossings.crossing_point("ss_n40C_1v71") == (-40, 1.71)
    assert crossings.crossing_point("ff_125C_1v71") == (125, 1.71)
    with pytest.raises(KeyError):
        crossings.crossing_point("nokit_n40C_1v71")
