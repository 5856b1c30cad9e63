"""The timed path: its constraints, netlist, logic, deck and comparison."""
from pathlib import Path

import pytest

from ivage import path as paths
from ivage.errors import IvageError
from ivage.mapping import Cell, parse_function

CASES = Path(__file__).parent / "cases" / "path"
FA = "sky130_fd_sc_hd__fa_1"
FUNCTIONS = {FA: Cell(FA, ["A", "B", "CIN"], {
    "COUT": parse_function("(A&B) | (A&CIN) | (B&CIN)"),
    "SUM": parse_function("(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)")})}
HEADER = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
          "slew_derate_from_library": 1.0, "input_threshold_pct_rise": 50.0}
LIBRARY = {"header": HEADER, "vdd": 1.8, "time": 1e-9, "cap": 1e-12}


# the comparison

@pytest.mark.parametrize("sta_ps, spice_ps, passes", [
    (1099.9, 1000.0, True), (1100.1, 1000.0, False), (900.1, 1000.0, True), (899.9, 1000.0, False),
    (1000.0, 1000.0, True)])
def test_a_one_stage_path_is_bounded_at_ten_percent_both_ways(sta_ps, spice_ps, passes):
    assert paths.within(paths.error(sta_ps, spice_ps), 1) is passes


@pytest.mark.parametrize("stages", [2, 9])
@pytest.mark.parametrize("sta_ps, spice_ps, passes", [
    (1099.9, 1000.0, True), (1100.1, 1000.0, False), (850.1, 1000.0, True), (849.9, 1000.0, False),
    (899.9, 1000.0, True)])
def test_a_path_with_a_stage_driven_by_a_cell_may_time_fast_by_fifteen_percent_and_slow_by_ten(
        stages, sta_ps, spice_ps, passes):
    assert paths.within(paths.error(sta_ps, spice_ps), stages) is passes


@pytest.mark.parametrize("stages", [0, -1, 1.0, True, None, "2"])
def test_a_path_of_no_stage_or_a_garbled_count_fails(stages):
    with pytest.raises(IvageError, match="stages"):
        paths.within(-0.05, stages)


def report(*pins):
    return {"points": [{"pin": pin} for pin in pins]}


def test_stages_are_the_cells_that_the_path_passes_through():
    assert paths.stage_count(report("a", "stage1/A", "stage1/Y", "stage2/A", "stage2/Y", "y")) == 2
    assert paths.stage_count(report("cin", "_4_/CIN", "_4_/SUM", "sum[0]")) == 1
    with pytest.raises(IvageError, match="passes through no cell"):
        paths.stage_count(report("a", "y"))


@pytest.mark.parametrize("spice_ps", [0.0, -5.0])
def test_a_path_delay_that_is_not_positive_fails(spice_ps):
    with pytest.raises(IvageError, match="not positive"):
        paths.error(100.0, spice_ps)


def test_difference_rows_take_aged_minus_fresh_of_both_tools():
    fresh = {"rows": [{"path": "late", "edge": "rise", "sta_ps": 100.0, "spice_ps": 102.0}]}
    aged = {"rows": [{"path": "late", "edge": "rise", "sta_ps": 110.0, "spice_ps": 110.0}]}
    row, = paths.difference_rows(fresh, aged)
    assert row["sta_change_ps"] == pytest.approx(10.0) and row["spice_change_ps"] == pytest.approx(8.0)
    assert row["share"] == pytest.approx(0.25)
    with pytest.raises(IvageError, match="no late path on a fall edge"):
        paths.difference_rows(fresh, {"rows": [{**aged["rows"][0], "edge": "fall"}]})


# constraints

def test_constraints_are_read_as_opensta_reads_them():
    found = paths.read_constraints(CASES / "chain2.sdc")
    assert found["held"] == {"a[0]": 1, "b[0]": 0, "a[1]": 0, "b[1]": 1}
    assert found["transitions"] == {"cin": 0.1} and found["loads"] == {"sum[1]": 0.005}


def test_the_project_constraints_read():
    found = paths.read_constraints(paths.CONSTRAINTS)
    assert len(found["held"]) == 8 and found["transitions"] == {"cin": 0.1}
    assert found["loads"] == {"sum[3]": 0.005, "sum[0]": 0.005}


@pytest.mark.parametrize("line, message", [
    ("set_load -pin_load 0.005 [get_ports cin]", "cannot read"),
    ("set_input_delay 0 [get_ports cin]", "cannot read"),
    ("set_case_analysis 2 [get_ports {a[0]}]", "cannot read"),
    ("set_case_analysis 0 [get_ports {a[0]}]", "sets a\\[0\\] twice"),
    ("set_case_analysis 0 [get_ports cin]", "both held by the case analysis and driven")])
def test_a_constraint_the_deck_cannot_follow_fails(tmp_path, line, message):
    path = tmp_path / "case.sdc"
    path.write_text((CASES / "chain2.sdc").read_text() + line + "\n")
    with pytest.raises(IvageError, match=message):
        paths.read_constraints(path)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(IvageError, match="no constraints file"):
        paths.read_constraints(tmp_path / "none.sdc")


# the netlist and its logic

def chain():
    return paths.read_netlist(CASES / "chain2.json", top="chain2")


def test_netlist_names_nets_after_port_bits_then_named_wires():
    netlist = chain()
    first = next(instance for instance in netlist["instances"] if instance["name"] == "_0_")
    assert first["pins"] == {"A": "a[0]", "B": "b[0]", "CIN": "cin", "COUT": "carry[1]", "SUM": "sum[0]"}
    assert netlist["ports"]["sum[1]"] == "output" and netlist["ports"]["cin"] == "input"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace('"A": [3]', '"A": ["1"]'), "tied to 1"),
    (lambda text: text.replace('"modules"', '"module"'), "not a Yosys netlist"),
    (lambda text: text[:200], "not a Yosys netlist")])
def test_a_garbled_netlist_fails(tmp_path, damage, message):
    path = tmp_path / "case.json"
    path.write_text(damage((CASES / "chain2.json").read_text()))
    with pytest.raises(IvageError, match=message):
        paths.read_netlist(path, top="chain2")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(IvageError, match="no mapped netlist"):
        paths.read_netlist(tmp_path / "none.json")


@pytest.mark.parametrize("edge, carry, total", [("rise", "rise", "fall"), ("fall", "fall", "rise")])
def test_the_carry_passes_through_both_bits(edge, carry, total):
    held = paths.read_constraints(CASES / "chain2.sdc")["held"]
    levels, edges = paths.toggled(chain(), FUNCTIONS, held, "cin", edge)
    # bit 0 has a high and b low, so its sum is the inverted carry and its carry out the carry in
    assert edges == {"cin": edge, "carry[1]": carry, "sum[0]": total, "cout": carry, "sum[1]": total}
    assert levels["cin"] == (0 if edge == "rise" else 1)


def test_a_side_input_left_free_fails():
    held = dict(paths.read_constraints(CASES / "chain2.sdc")["held"])
    del held["b[1]"]
    with pytest.raises(IvageError, match="inputs b\\[1\\] are neither held"):
        paths.toggled(chain(), FUNCTIONS, held, "cin", "rise")


def test_an_undriven_net_fails():
    netlist = chain()
    netlist["instances"] = [instance for instance in netlist["instances"] if instance["name"] != "_0_"]
    held = paths.read_constraints(CASES / "chain2.sdc")["held"]
    with pytest.raises(IvageError, match="carry\\[1\\] have no level"):
        paths.toggled(netlist, FUNCTIONS, held, "cin", "rise")


def test_node_names_that_collide_fail():
    with pytest.raises(IvageError, match="share the node"):
        paths.node_names(["a[0]", "a_0_"])


# the deck

def test_ramp_takes_the_slew_derate():
    start, end = paths.ramp(0.1, HEADER, 1e-9)
    assert start == pytest.approx(50e-12) and end - start == pytest.approx(0.1e-9 / 0.6)
    _, end = paths.ramp(0.1, {**HEADER, "slew_derate_from_library": 0.5}, 1e-9)
    assert end - start == pytest.approx(0.05e-9 / 0.6)


def subckt(tmp_path, ports="A B CIN VGND VNB VPB VPWR COUT SUM"):
    path = tmp_path / "fa_1.spice"
    path.write_text(f".subckt {FA} {ports}\n.ends\n")
    return {FA: {"path": path, "ports": ports.split()}}


def test_deck_holds_the_case_analysis_the_ramp_and_the_loads(tmp_path):
    from ivage.corner import parse

    constraints = paths.read_constraints(CASES / "chain2.sdc")
    text = paths.deck(parse("tt_025C_1v80"), LIBRARY, chain(), constraints, "cin", "fall",
                      [("sum[1]", "rise")], 2e-9, 1e-9, subckt(tmp_path))
    assert "Vn_a_0_ n_a_0_ 0 1.8\n" in text and "Vn_b_0_ n_b_0_ 0 0\n" in text
    assert "Vstart n_cin 0 pwl(0 1.8 5.000000e-11 1.8 2.166667e-10 0)" in text
    assert "X_0_ n_a_0_ n_b_0_ n_cin vgnd vgnd vpwr vpwr n_carry_1_ n_sum_0_ sky130_fd_sc_hd__fa_1" in text
    assert "Cn_sum_1_ n_sum_1_ 0 5.000000e-15" in text
    assert "trig v(n_cin) val=0.9 fall=1 targ v(n_sum_1_) val=0.9 rise=1" in text
    assert "tran 1.000000e-11 2.000000e-09 0 2.000000e-11" in text


def test_a_port_the_deck_cannot_connect_fails(tmp_path):
    from ivage.corner import parse

    constraints = paths.read_constraints(CASES / "chain2.sdc")
    with pytest.raises(IvageError, match="leaves its port D unconnected"):
        paths.deck(parse("tt_025C_1v80"), LIBRARY, chain(), constraints, "cin", "rise", [], 2e-9, 1e-9,
                   subckt(tmp_path, "A B CIN D VGND VNB VPB VPWR COUT SUM"))


# the deck in ngspice, on stand-in cells whose outputs follow their functions through an RC

STAND_IN = """* a stand-in fa_1 of the path tests: the functions on the input levels, through an RC of time constant {tau}
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
Bmaj xmaj VGND V = V(VPWR) * (V(A)*V(B) + V(A)*V(CIN) + V(B)*V(CIN) - 2*V(A)*V(B)*V(CIN)/V(VPWR)) / (V(VPWR)*V(VPWR))
Bsum xsum VGND V = (V(A) + V(B) + V(CIN)) - 2*(V(A)*V(B) + V(A)*V(CIN) + V(B)*V(CIN))/V(VPWR) + 4*V(A)*V(B)*V(CIN)/(V(VPWR)*V(VPWR))
Rc xmaj COUT 1k
Cc COUT VGND {capacitance}
Rs xsum SUM 1k
Cs SUM VGND {capacitance}
.ends
"""


class StandInKit:
    """The kit's model library in name only: the stand-in cells hold no device."""

    def __init__(self, folder):
        self.models = folder / "models.lib"
        self.models.write_text("* no models: the path tests' stand-in cells hold no device\n.lib tt\n.endl tt\n")


def stand_in(tmp_path, tau):
    path = tmp_path / f"fa_1_{tau:g}.spice"
    path.write_text(STAND_IN.format(tau=tau, capacitance=f"{tau / 1e3:g}"))
    return {FA: {"path": path, "ports": "A B CIN VGND VNB VPB VPWR COUT SUM".split()}}


def test_stand_in_chain_gives_two_time_constants_and_settles(kit_build, tmp_path):
    constraints = paths.read_constraints(CASES / "chain2.sdc")
    values, doublings = paths.simulate("tt_025C_1v80", LIBRARY, chain(), FUNCTIONS, constraints, "cin", "rise",
                                       ["sum[1]"], stand_in(tmp_path, 50e-12), "case/path", StandInKit(tmp_path))
    assert doublings == 0
    assert values["sum[1]"]["edge"] == "fall" and values["carry[1]"]["edge"] == "rise"
    # the ramp reaches half its swing half a ramp after it starts; each RC stage adds about 0.69 tau,
    # and the stand-in's functions follow the ramp, so the chain's delay lies near two stages
    stage = values["carry[1]"]["delay"]
    assert 0.6 * 50e-12 < stage < 1.2 * 50e-12
    # sum[0] is the inverted carry in through one RC, so it comes with carry[1]; sum[1] comes a stage later
    assert values["sum[0]"]["delay"] == pytest.approx(stage, rel=0.01)
    assert 1.5 * stage < values["sum[1]"]["delay"] < 2.5 * stage


def test_a_slow_end_is_run_again_with_a_doubled_stop(kit_build, tmp_path):
    constraints = paths.read_constraints(CASES / "chain2.sdc")
    # 0.3 ns a stage: the first stop of 1.22 ns is too short for the end to settle within 2%
    _, doublings = paths.simulate("tt_025C_1v80", LIBRARY, chain(), FUNCTIONS, constraints, "cin", "rise",
                                  ["sum[1]"], stand_in(tmp_path, 300e-12), "case/path", StandInKit(tmp_path))
    assert doublings >= 1


def test_an_end_that_never_settles_fails(kit_build, tmp_path):
    constraints = paths.read_constraints(CASES / "chain2.sdc")
    with pytest.raises(IvageError, match="failed after 3 doublings"):
        paths.simulate("tt_025C_1v80", LIBRARY, chain(), FUNCTIONS, constraints, "cin", "rise", ["sum[1]"],
                       stand_in(tmp_path, 20e-9), "case/path", StandInKit(tmp_path))


def test_an_end_that_does_not_toggle_fails(kit_build, tmp_path):
    constraints = paths.read_constraints(CASES / "chain2.sdc")
    with pytest.raises(IvageError, match="a\\[1\\] does not toggle"):
        paths.simulate("tt_025C_1v80", LIBRARY, chain(), FUNCTIONS, constraints, "cin", "rise", ["a[1]"],
                       stand_in(tmp_path, 50e-12), "case/path", StandInKit(tmp_path))
