"""The ring bench: corner names, the deck, the stop-time doublings and the frequency table, without ngspice."""
import re
from pathlib import Path

import pytest

from ivage import ring
from ivage.corner import parse
from ivage.errors import SimulationError
from ivage.ring import RingError

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
NETLIST = """* clkinv_8, cut down
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB
+ VPB VPWR Y
X0 Y.t12 A.t7 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR.t11 A.t14 Y.t11 VPB.t5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 VPWR.t6 A.t18 Y.t6 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.1375
+ w=1 l=0.15
C0 Y VGND 0.56763f
.ends sky130_fd_sc_hd__clkinv_8
"""


@pytest.fixture
def build(tmp_path, monkeypatch, kit_cache):
    from conftest import fill_kit_cache

    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    fill_kit_cache(kit_cache)
    (folder / "extracted").mkdir(parents=True)
    (folder / "extracted" / f"{ring.CELL}.spice").write_text(NETLIST)
    return folder


# Corner names

@pytest.mark.parametrize("years, tag", [(0.1, "0p1"), (0.3, "0p3"), (1.0, "1"), (3, "3"), (10.0, "10")])
def test_years_tag(years, tag):
    assert ring.years_tag(years) == tag


@pytest.mark.parametrize("years", [0, -1, 1e-5])
def test_years_tag_refuses(years):
    with pytest.raises(RingError):
        ring.years_tag(years)


def test_ring_corners_parse_to_their_years():
    names = ring.ring_corners()
    assert len(names) == len(ring.OPERATING_POINTS) * len(ring.YEARS)
    for name, (point, years) in zip(names, [(p, y) for p in ring.OPERATING_POINTS for y in ring.YEARS]):
        corner = parse(name)
        assert corner.operating_point == point and corner.years == years
        assert corner.profile == ("" if years == 0 else ring.PROFILE)


def test_makefile_lists_the_same_rings():
    text = (Path(__file__).resolve().parent.parent / "Makefile").read_text()

    def listed(name):
        return re.search(rf"^{name} := (.*)$", text, re.M).group(1).split()

    assert listed("RING_POINTS") == list(ring.OPERATING_POINTS)
    assert listed("RING_YEARS") == [ring.years_tag(value) for value in ring.YEARS if value]
    assert [float(value) / 1e3 for value in listed("RING_SHIFTS_MV")] == pytest.approx(list(ring.CURVE_SHIFTS[1:]))
    assert listed("RING_CELL") == [ring.CELL]


# Deck

def test_subckt_ports_joins_continuations():
    assert ring.subckt_ports(NETLIST) == PORTS


def test_subckt_ports_missing():
    with pytest.raises(RingError, match="has no .subckt"):
        ring.subckt_ports(NETLIST.replace("clkinv_8 A", "clkinv_4 A"))


def test_stages_close_the_ring():
    stages = ring.stage_nodes(PORTS, 5)
    inputs = [stage["nodes"][PORTS.index("A")] for stage in stages]
    outputs = [stage["nodes"][PORTS.index("Y")] for stage in stages]
    assert inputs == ["n5", "n1", "n2", "n3", "n4"]
    assert outputs == ["n1", "n2", "n3", "n4", "n5"]
    for stage in stages:
        assert [stage["nodes"][PORTS.index(pin)] for pin in ("VPWR", "VPB", "VGND", "VNB")] == \
            ["vpwr", "vpwr", "vgnd", "vgnd"]


def test_stages_refuse_other_ports():
    with pytest.raises(RingError, match="are not A, Y and the four supplies"):
        ring.stage_nodes(PORTS[:-1] + ["Z"])


def test_deck_reads_as_a_ring(build):
    text = ring.deck(build / "extracted" / f"{ring.CELL}.spice", parse("tt_025C_1v80"), 6.0)
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == ring.STAGES
    assert instances[0].split()[1] == f"n{ring.STAGES}" and instances[0].split()[-2] == "n1"
    start = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert start.split()[1:4] == ["v(n1)=1.8", "v(n2)=0", "v(n3)=1.8"]
    assert f"v(n{ring.STAGES})=1.8" in start
    assert f"rise={ring.FIRST_RISE}" in text and f"rise={ring.LAST_RISE}" in text
    assert "let period = (last - first) / 5" in text
    assert "when v(n1)=0.9 " in text and "when v(n1)=0.36 rise=3" in text and "when v(n1)=1.44 fall=3" in text
    assert ".temp 25" in text and "tran 1p 6n 0 2p" in text
    assert ".option method=gear reltol=1e-4 klu\n" in text
    assert text.startswith(f"* ivage ring of 11 {ring.CELL} at tt_025C_1v80\n")


@pytest.mark.parametrize("stages", [2, 10, 1])
def test_deck_needs_an_odd_ring(build, stages):
    with pytest.raises(RingError, match="odd number of stages"):
        ring.deck(build / "extracted" / f"{ring.CELL}.spice", parse("tt_025C_1v80"), 6.0, stages=stages)


# Runs

RECORD = {"first": 2.7e-9, "last": 8.2e-9, "period": 1.1e-9, "rise_time": 4.1e-11, "fall_time": 3.8e-11}


def fake_runs(monkeypatch, outcomes):
    """ring.run answers from a list, recording the stop time of each deck."""
    stops = []

    def answer(text, tag, expect=None):
        stops.append(float(re.search(r"^tran \S+ (\S+)n ", text, re.M).group(1)))
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return [outcome]

    monkeypatch.setattr(ring, "run", answer)
    return stops


def test_measure_doubles_the_stop_time_until_the_last_crossing(build, monkeypatch):
    failed = SimulationError("measure failed, log line 9: meas tran last ... failed!")
    stops = fake_runs(monkeypatch, [failed, failed, dict(RECORD)])
    result = ring.measure(build / "extracted" / f"{ring.CELL}.spice", parse("tt_025C_1v80"), "test", 0.1)
    first = ring.FIRST_STOP_NS + 0.1 * ring.STOP_NS_PER_VOLT
    assert stops == pytest.approx([first, 2 * first, 4 * first])
    assert result["frequency_hz"] == pytest.approx(1 / 1.1e-9)
    assert result["stop_ns"] == pytest.approx(4 * first)


def test_measure_fails_after_the_last_doubling(build, monkeypatch):
    failed = SimulationError("measure failed, log line 9")
    stops = fake_runs(monkeypatch, [failed] * (ring.DOUBLINGS + 1))
    with pytest.raises(RingError, match=f"stop time {ring.FIRST_STOP_NS * 2 ** ring.DOUBLINGS:g} ns"):
        ring.measure(build / "extracted" / f"{ring.CELL}.spice", parse("tt_025C_1v80"), "test", 0.0)
    assert len(stops) == ring.DOUBLINGS + 1


def test_measure_fails_at_once_on_another_error(build, monkeypatch):
    stops = fake_runs(monkeypatch, [SimulationError("ngspice exited 1")])
    with pytest.raises(RingError, match="ngspice exited 1"):
        ring.measure(build / "extracted" / f"{ring.CELL}.spice", parse("tt_025C_1v80"), "test", 0.0)
    assert len(stops) == 1


@pytest.mark.parametrize("record, message", [
    ({key: value for key, value in RECORD.items() if key != "rise_time"}, "printed no rise_time"),
    (dict(RECORD, period=0.0), "gave period 0"),
    (dict(RECORD, fall_time=-1e-12), "gave period"),
])
def test_measure_refuses_a_garbled_record(build, monkeypatch, record, message):
    fake_runs(monkeypatch, [record])
    with pytest.raises(RingError, match=message):
        ring.measure(build / "extracted" / f"{ring.CELL}.spice", parse("tt_025C_1v80"), "test", 0.0)


def test_first_stop_grows_with_the_shift():
    assert ring.first_stop(0.0) == ring.FIRST_STOP_NS
    assert ring.first_stop(0.3) == pytest.approx(ring.FIRST_STOP_NS + 0.3 * ring.STOP_NS_PER_VOLT)


def test_measure_needs_its_netlist(build):
    with pytest.raises(RingError, match="no netlist"):
        ring.measure(build / "absent.spice", parse("tt_025C_1v80"), "test", 0.0)


# Curve netlists and shifts

def test_shifted_netlist_puts_a_source_on_every_pmos(build):
    path = ring.shifted_netlist("tt_025C_1v80", 0.075)
    text = path.read_text()
    assert "Vnbti_X1 A.t14__nbti A.t14 DC 0.075" in text
    assert "Vnbti_X5 A.t18__nbti A.t18 DC 0.075" in text
    assert "Vnbti_X0" not in text


def test_shifted_netlist_at_zero_is_the_extracted_one(build):
    assert ring.shifted_netlist("tt_025C_1v80", 0.0).read_text() == NETLIST


@pytest.mark.parametrize("millivolts, volts", [(0, 0.0), (37.5, 0.0375), (300, 0.3)])
def test_curve_shift(millivolts, volts):
    assert ring.curve_shift(millivolts) == pytest.approx(volts)


@pytest.mark.parametrize("millivolts", [40, 37.4, 337.5])
def test_curve_shift_refuses_a_shift_off_the_curve(millivolts):
    with pytest.raises(RingError, match="is not a shift of the sensitivity curve"):
        ring.curve_shift(millivolts)


def test_curve_only_at_an_operating_point():
    with pytest.raises(RingError, match="taken at an operating point"):
        ring.curve("tt_025C_1v80_nbti_10y_sp50")


def test_curve_spans_zero_to_300_mv_in_nine_points():
    assert len(ring.CURVE_SHIFTS) == 9
    assert ring.CURVE_SHIFTS[0] == 0 and ring.CURVE_SHIFTS[-1] == pytest.approx(0.3)


# Table

def result(point, years, frequency, dvth=0.0):
    return {"operating_point": point, "temp_c": parse(point).temp, "years": years,
            "corner": ring.aged_corner(point, years), "dvth_v": dvth, "frequency_hz": frequency,
            "period_s": 1 / frequency, "rise_time_s": 4e-11, "fall_time_s": 3.8e-11}


def test_frequency_shift_is_taken_from_its_own_fresh_ring():
    rows = ring.frequency_rows([result("tt_025C_1v80", 0.0, 1.0e9), result("tt_025C_1v80", 10.0, 0.9e9, 0.08),
                                result("tt_125C_1v80", 0.0, 0.8e9), result("tt_125C_1v80", 10.0, 0.6e9, 0.15)])
    assert [row["shift_pct"] for row in rows] == ["0.0000", "-10.0000", "0.0000", "-25.0000"]
    assert rows[1]["dvth_mv"] == "80.000" and rows[3]["corner"] == "tt_125C_1v80_nbti_10y_sp50"


def test_frequency_shift_needs_a_fresh_ring():
    with pytest.raises(RingError, match="no fresh ring at tt_125C_1v80"):
        ring.frequency_rows([result("tt_025C_1v80", 0.0, 1e9), result("tt_125C_1v80", 10.0, 0.6e9, 0.15)])


def test_stress_shift_of_a_corner(build):
    path = build / "stress" / "tt_025C_1v80_nbti_10y_sp50" / f"{ring.CELL}.csv"
    path.parent.mkdir(parents=True)
    header = "device,gate,duty,stress_bias_v,bias_factor,dvth_v\n"
    path.write_text(header + "X1,A.t14,0.5,1.8,1,0.0797\nX5,A.t18,0.5,1.8,1,0.0797\n")
    assert ring.stress_shift("tt_025C_1v80_nbti_10y_sp50") == pytest.approx(0.0797)
    assert ring.stress_shift("tt_025C_1v80") == 0.0
    path.write_text(header + "X1,A.t14,0.5,1.8,1,0.0797\nX5,A.t18,0.5,1.8,1,0.0798\n")
    with pytest.raises(RingError, match="2 different shifts"):
        ring.stress_shift("tt_025C_1v80_nbti_10y_sp50")


def test_fresh_ring_and_the_curve_zero_share_a_cache_key(build):
    from ivage import spice

    fresh = build / "netlists" / "tt_025C_1v80" / f"{ring.CELL}.spice"
    fresh.parent.mkdir(parents=True)
    fresh.write_text(NETLIST)
    corner = parse("tt_025C_1v80")
    zero = ring.deck(ring.shifted_netlist("tt_025C_1v80", 0.0), corner, 12.0)
    assert zero != ring.deck(fresh, corner, 12.0)
    assert spice.deck_key(zero) == spice.deck_key(ring.deck(fresh, corner, 12.0))
    assert spice.deck_key(zero) != spice.deck_key(ring.deck(ring.shifted_netlist("tt_025C_1v80", 0.0375), corner, 12.0))
