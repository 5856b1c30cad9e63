"""Reading OpenSTA's path reports, and OpenSTA runs that must fail."""
from pathlib import Path

import pytest

from ivage import sta

CASES = Path(__file__).parent / "cases" / "sta"
ADDER = (CASES / "adder_paths.txt").read_text()
PATHS = [("max", "rise", "cin", "sum[3]"), ("max", "fall", "cin", "sum[3]"),
         ("min", "rise", "cin", "sum[0]"), ("min", "fall", "cin", "sum[0]")]


def test_adder_report_reads_every_path():
    found = sta.parse(ADDER, PATHS)
    assert [(row["kind"], row["edge"], row["end"], row["end_edge"]) for row in found] == [
        ("max", "rise", "sum[3]", "fall"), ("max", "fall", "sum[3]", "rise"),
        ("min", "rise", "sum[0]", "fall"), ("min", "fall", "sum[0]", "rise")]
    assert found[0]["arrival"] == pytest.approx(1.021928)
    assert [point["pin"] for point in found[0]["points"]] == ["cin", "_3_/COUT", "_2_/COUT", "_1_/COUT", "_0_/SUM",
                                                               "sum[3]"]
    assert found[1]["points"][1]["time"] == pytest.approx(0.385122)


def test_paths_in_another_order_fail():
    with pytest.raises(sta.StaError, match="not the paths asked"):
        sta.parse(ADDER, [PATHS[1], PATHS[0], PATHS[2], PATHS[3]])


def test_a_missing_report_fails():
    text = ADDER.split("ivage-path min fall")[0]
    with pytest.raises(sta.StaError, match="missing min fall cin sum\\[0\\]"):
        sta.parse(text, PATHS)


def test_an_empty_report_fails():
    with pytest.raises(sta.StaError, match="missing"):
        sta.parse("", PATHS)


def test_a_report_without_its_end_fails():
    text = ADDER.rsplit("ivage-end", 1)[0]
    with pytest.raises(sta.StaError, match="has no end"):
        sta.parse(text, PATHS)


@pytest.mark.parametrize("old, new, message", [
    ("   0.195283    0.195283 ^ _3_/COUT", "   0.195283    0.19x5283 ^ _3_/COUT", "cannot read the report line"),
    ("               1.021928   data arrival time", "", "no data arrival time"),
    ("Endpoint: sum[3] (output port)", "Endpoint: sum[2] (output port)", "runs from cin to sum\\[2\\]"),
    ("Path Type: max", "Path Type: min", "path type is min"),
    ("Startpoint: cin (input port)", "", "no Startpoint"),
    ("   0.000000    0.000000 ^ cin (in)", "   0.000000    0.000000 v cin (in)", "starts with a fall edge"),
])
def test_a_garbled_report_fails(old, new, message):
    assert old in ADDER
    with pytest.raises(sta.StaError, match=message):
        sta.parse(ADDER.replace(old, new, 1), PATHS)


def test_a_path_that_opensta_does_not_find_fails():
    text = ("ivage-path max rise cin sum[3]\nNo paths found.\nivage-end\n")
    with pytest.raises(sta.PathNotFound, match="found no path"):
        sta.parse(text, PATHS[:1])


def test_opensta_missing_from_the_path_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sta.shutil, "which", lambda name: None)
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run("case", tmp_path / "a.lib", tmp_path / "a.v", "top", tmp_path / "a.sdc", PATHS[:1])


def test_a_missing_input_file_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no file"):
        sta.run("case", tmp_path / "a.lib", tmp_path / "a.v", "top", tmp_path / "a.sdc", PATHS[:1])


@pytest.mark.parametrize("path", [("typ", "rise", "a", "y"), ("max", "up", "a", "y"), ("max", "rise", "a b", "y")])
def test_a_path_that_cannot_be_asked_fails(tmp_path, path):
    with pytest.raises(sta.StaError, match="cannot ask"):
        sta.run("case", tmp_path / "a.lib", tmp_path / "a.v", "top", tmp_path / "a.sdc", [path])
