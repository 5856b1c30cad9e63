import pytest

from ivage import age, cli, stress
from ivage.corner import CornerError
from ivage.errors import IvageError
from ivage.kit import build_dir

CELL = "sky130_fd_sc_hd__nor3_4"

# odd bytes on purpose: no newline at the end, CRLF, trailing blanks and a tab
NETLIST = (b"* extracted nor3_4\r\n.subckt sky130_fd_sc_hd__nor3_4 A B C VGND VNB VPB VPWR Y\n"
           b"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15  \n"
           b"C0 Y VGND\t1.2e-16\n.ends")

AGED = "tt_025C_1v80_nbti_10y_sp50"
CLKINV = "sky130_fd_sc_hd__clkinv_8"

# two stressed PMOS, one PMOS left at zero shift, two NMOS and some parasitics
INVERTER = """* extracted clkinv_8, cut down
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y.t12 A.t7 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VPWR.t11 A.t14 Y.t11 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y.t15 A.t1 VGND.t3 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 Y.t1 A.t15 VPWR.t1 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X5 VPWR.t6 A.t18 Y.t6 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.135 ps=1.27 w=1 l=0.15
C0 Y VGND 0.56763f
R0 A.t18 A.n3 12.5
.ends
"""

HEADER = "device,gate,duty,stress_bias_v,bias_factor,dvth_v"
ROWS = {"X1": "X1,A.t14,0.5,1.8,1,0.0870612",
        "X4": "X4,A.t15,0,0,0,0",
        "X5": "X5,A.t18,0.5,1.8,1,0.000123456"}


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


def write_inverter():
    path = build_dir() / "extracted" / f"{CLKINV}.spice"
    path.parent.mkdir(parents=True)
    path.write_text(INVERTER)


def write_stress(lines, header=HEADER):
    path = stress.report_path(CLKINV, AGED)
    path.parent.mkdir(parents=True)
    path.write_text("\n".join([header] + list(lines)) + "\n")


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


def test_aged_corner_puts_one_gate_source_on_each_stressed_pmos():
    write_inverter()
    write_stress(ROWS.values())
    lines = age.age(CLKINV, AGED).read_text().splitlines()
    sources = [line for line in lines if line.startswith("Vnbti_")]
    assert sources == ["Vnbti_X1 A.t14__nbti A.t14 DC 0.08706", "Vnbti_X5 A.t18__nbti A.t18 DC 0.0001235"]
    devices = {line.split()[0]: line for line in lines if line.startswith("X")}
    assert devices["X1"].split()[:6] == ["X1", "VPWR.t11", "A.t14__nbti", "Y.t11", "VPB.t5",
                                         "sky130_fd_pr__pfet_01v8_hvt"]
    assert devices["X5"].split()[2] == "A.t18__nbti"

    # NMOS, the unstressed PMOS and every other line stay as extracted
    original = INVERTER.splitlines()
    for line in original:
        if line.split()[0] not in ("X1", "X5"):
            assert line in lines
    assert len(lines) == len(original) + 2
    assert "R0 A.t18 A.n3 12.5" in lines


def test_every_stressed_device_gets_its_own_value():
    write_inverter()
    write_stress(["X1,A.t14,0.5,1.8,1,1.23456", "X4,A.t15,0.5,1.8,1,0.05", "X5,A.t18,0.5,1.8,1,0.1"])
    text = age.age(CLKINV, AGED).read_text()
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("Vnbti_")] == ["1.235", "0.05", "0.1"]


def test_fresh_corner_ignores_a_stress_report():
    write_inverter()
    write_stress(ROWS.values())
    assert age.age(CLKINV, "tt_025C_1v80").read_text() == INVERTER


@pytest.mark.parametrize("lines, header, message", [
    (None, HEADER, r"no stress report .*tt_025C_1v80_nbti_10y_sp50"),
    ([ROWS["X1"].rsplit(",", 1)[0]], HEADER.rsplit(",", 1)[0], "lacks the columns dvth_v"),
    (["X1,0.5,1.8,1,0.08"], "device,duty,stress_bias_v,bias_factor,dvth_v", "lacks the columns gate"),
    (["X1,A.t14,0.5,1.8,1,0.08x"], HEADER, r"dvth_v '0\.08x' is not a number"),
    (["X1,A.t14,0.5,1.8,1,"], HEADER, "dvth_v '' is not a number"),
    (["X1,A.t14,0.5,1.8,1"], HEADER, "dvth_v None is not a number"),
    (["X1,A.t14,0.5,1.8,1,nan"], HEADER, "dvth_v 'nan'"),
    (["X1,A.t14,0.5,1.8,1,inf"], HEADER, "dvth_v 'inf'"),
    (["X1,A.t14,0.5,1.8,1,-0.002"], HEADER, "negative shift -0.002 for X1"),
    (["X9,A.t14,0.5,1.8,1,0.08"], HEADER, "not found .* X9"),
    (["X0,A.t7,0.5,1.8,1,0.08"], HEADER, "not found .* X0"),
    (["X1,A.t15,0.5,1.8,1,0.08"], HEADER, "X1 has gate A.t14 in the netlist but A.t15"),
])
def test_bad_stress_report_fails(lines, header, message):
    write_inverter()
    if lines is not None:
        write_stress(lines, header)
    with pytest.raises(IvageError, match=message):
        age.age(CLKINV, AGED)
    assert not age.netlist_path(CLKINV, AGED).exists()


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
