import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_extracted  # noqa: E402
from merge_extracted import NetlistError, merge  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "merge_extracted" / "flat.spice"


def parsed(text):
    devices, capacitors, others = {}, {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        if words[0].startswith("X"):
            model = next(word for word in reversed(words) if "=" not in word)
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = words[1:words.index(model)]
            devices[(tuple(nodes), model, params["w"])] = int(params.get("m", 1))
        elif words[0].startswith("C"):
            capacitors[tuple(words[1:3])] = float(words[3])
        else:
            others.append(words[0])
    return devices, capacitors, others


def test_parallel_units_merged_and_others_kept():
    text, counts = merge(CASE.read_text())
    devices, _, others = parsed(text)
    assert counts["devices"] == (15, 10)
    assert devices[(("bot", "ks", "vss", "vss"), "sky130_fd_pr__nfet_01v8", "0.84")] == 3
    assert devices[(("bot_far", "ks", "vss", "vss"), "sky130_fd_pr__nfet_01v8", "0.84")] == 1
    assert devices[(("bot", "ks", "vss", "vss"), "sky130_fd_pr__nfet_01v8", "0.42")] == 1
    assert devices[(("mid", "ks", "vddq", "vddq"), "sky130_fd_pr__pfet_01v8", "0.42")] == 3
    assert devices[(("x", "bot"), "sky130_fd_pr__cap_mim_m3_1", "1")] == 2
    assert devices[(("bot", "x"), "sky130_fd_pr__cap_mim_m3_1", "1")] == 1
    assert devices[(("x", "bot_far"), "sky130_fd_pr__cap_mim_m3_1", "1")] == 1
    assert sorted(others) == ["Rfloat0", "Rtie0"]


def test_drain_and_source_taken_either_way_with_their_junctions():
    text, _ = merge(CASE.read_text())
    fingers = sorted(line.split(" ", 1)[1] for line in text.splitlines() if line.startswith("X") and " pm " in line)
    assert fingers == ["pre pm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58 mult=2 m=2",
                       "pre pm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28"]


def test_multiplier_written_for_the_kit_and_ngspice():
    text, _ = merge(CASE.read_text())
    lines = text.splitlines()
    pfets = [line for line in lines if "pfet" in line and " mid ks " in line]
    assert len(pfets) == 1 and pfets[0].endswith(" w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3")
    single = next(line for line in lines if " bot pre mid " in line)
    assert "m=" not in single
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == [f"X{index}" for index in range(10)]


def test_output_does_not_follow_magics_order():
    lines = CASE.read_text().replace("\n+", "").splitlines()
    body = [line for line in lines if line.startswith(("X", "C"))]
    shuffled = "\n".join(lines[:2] + body[::-1] + [line for line in lines[2:] if not line.startswith(("X", "C"))])
    assert merge(shuffled)[0] == merge(CASE.read_text())[0]


def test_capacitors_summed_between_the_same_nets():
    text, counts = merge(CASE.read_text())
    _, capacitors, _ = parsed(text)
    assert counts["capacitors"] == (7, 5)
    assert capacitors[("vss", "x")] == pytest.approx(3.25e-15)
    assert capacitors[("bot", "ks")] == pytest.approx(0.75e-15)
    assert capacitors[("bot", "vss")] == pytest.approx(0.5e-15)
    assert capacitors[("island", "x")] == pytest.approx(0.1e-15)


def test_subcircuit_ports_and_nets_kept():
    text, _ = merge(CASE.read_text())
    assert ".subckt unit_row x ks pre pm vddq vss" in text.splitlines()
    assert text.rstrip().endswith(".ends unit_row")
    nets = {word for line in CASE.read_text().splitlines() if line[:1] in "XCR" for word in line.split()[1:3]}
    merged = {word for line in text.splitlines() if line[:1] in "XCR" for word in line.split()[1:3]}
    assert nets == merged


@pytest.mark.parametrize("bad", [
    "X12 a b\n",
    "X12 a b c sky130_fd_pr__nfet_01v8 w=0.84 l\n",
    "X12 a b c d sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 extra\n",
    "X12 a b c d sky130_fd_pr__nfet_01v8 w=wide l=0.15\n",
    "X12 a b c d sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=0\n",
    "Cw9 a b\n",
    "Cw9 a b lots\n",
    "Q1 a b c npn\n",
])
def test_garbled_line_fails(bad):
    text = CASE.read_text().replace(".ends unit_row", bad + ".ends unit_row")
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_ends_or_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(CASE.read_text().replace(".ends unit_row", ""))
    with pytest.raises(NetlistError):
        merge("* nothing here\n")


def test_command_writes_file_and_fails_on_missing_input(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge_extracted.main([str(CASE), "-o", str(out)]) == 0
    assert out.read_text().startswith("* unit_row, extracted by Magic, parallel devices merged\n")
    assert "15 devices into 10" in capsys.readouterr().out
    assert merge_extracted.main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "x.spice")]) == 1
    assert not (tmp_path / "x.spice").exists()
