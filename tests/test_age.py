import pytest

from ivage import age, cli
from ivage import corner as corners
from ivage.corner import CornerError
from ivage.errors import IvageError
from ivage.kit import build_dir

CELL = "sky130_fd_sc_hd__nor3_4"

# odd bytes on purpose: no newline at the end, CRLF, trailing blanks and a tab
NETLIST = (b"* extracted nor3_4\r\n.subckt sky130_fd_sc_hd__nor3_4 A B C VGND VNB VPB VPWR Y\n"
           b"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15  \n"
           b"C0 Y VGND\t1.2e-16\n.ends")


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    return folder


def write_extracted():
    path = build_dir() / "extracted" / f"{CELL}.spice"
    path.parent.mkdir(parents=True)
    path.write_bytes(NETLIST)
    return path


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_n40C_1v60"])
def test_fresh_corner_copies_the_extracted_netlist(corner_name):
    write_extracted()
    target = age.age("nor3_4", corner_name)
    assert target == build_dir() / "netlists" / corner_name / f"{CELL}.spice"
    assert target.read_bytes() == NETLIST
    assert [path.name for path in target.parent.iterdir()] == [target.name]


def test_fresh_corner_replaces_a_stale_netlist():
    write_extracted()
    stale = age.netlist_path(CELL, "tt_025C_1v80")
    stale.parent.mkdir(parents=True)
    stale.write_text("* stale\n")
    age.age(CELL, "tt_025C_1v80")
    assert stale.read_bytes() == NETLIST


def test_missing_extracted_netlist_fails():
    with pytest.raises(IvageError, match=r"no extracted netlist .*nor3_4\.spice"):
        age.age(CELL, "tt_025C_1v80")
    assert not age.netlist_path(CELL, "tt_025C_1v80").exists()


def test_aged_corner_fails_clearly():
    write_extracted()
    with pytest.raises(IvageError, match="sp50"):
        age.age(CELL, "tt_025C_1v80_nbti_10y_sp50")
    assert not age.netlist_path(CELL, "tt_025C_1v80_nbti_10y_sp50").exists()


def test_aged_corner_with_a_known_profile_waits_for_the_stress_model(tmp_path, monkeypatch):
    # a profile folder of the test's own, so the corner name parses and age reaches its own check
    profiles = tmp_path / "corners"
    profiles.mkdir()
    (profiles / "sp50.toml").write_text("duty = 0.5\n")
    monkeypatch.setattr(corners, "PROFILE_DIR", profiles)
    write_extracted()
    with pytest.raises(IvageError, match="stress model"):
        age.age(CELL, "tt_025C_1v80_nbti_10y_sp50")
    assert not age.netlist_path(CELL, "tt_025C_1v80_nbti_10y_sp50").exists()


@pytest.mark.parametrize("corner_name, message", [
    ("nokit_025C_1v80", "unknown process 'nokit'"),
    ("tt_25C_1v80", "bad corner name"),
    ("tt_025C_1v8", "bad corner name"),
    ("tt_025C_1v80_nbti", "bad corner name"),
])
def test_bad_corner_names_fail(corner_name, message):
    write_extracted()
    with pytest.raises(CornerError, match=message):
        age.age(CELL, corner_name)
    assert not (build_dir() / "netlists").exists()


def test_command_line_reports_the_failure(capsys):
    assert cli.main(["age", "nor3_4", "nokit_025C_1v80"]) == 1
    assert "unknown process 'nokit'" in capsys.readouterr().err
    write_extracted()
    assert cli.main(["age", "nor3_4", "tt_025C_1v80"]) == 0
    assert age.netlist_path(CELL, "tt_025C_1v80").read_bytes() == NETLIST
