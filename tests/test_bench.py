import csv
import json
import subprocess
from pathlib import Path

import pytest

from ivage import bench, cli
from ivage.bench import BenchError, expected_arcs

CORNER = "ss_100C_1v60"
NOR3 = "sky130_fd_sc_hd__nor3_4"
MUX2I = "sky130_fd_sc_hd__mux2i_2"

# arcs per cell as (name, points, rows, columns), with the least and the most points at other places in each cell
ARCS = {
    NOR3: [("A_Y__B0_C0", 300, 11, 13), ("B_Y__A0_C0", 100, 7, 7), ("C_Y__A0_B0", 200, 9, 11)],
    MUX2I: [("A0_Y__A10_S0", 90, 7, 7), ("S_Y__A00_A11", 400, 13, 22)],
}
NEWER = {"load_cpu_s": 2.5, "retried": 3, "blocks": 50}


def arc_data(cell, name, points, rows, columns, **fields):
    return {"cell": cell, "corner": CORNER, "arc": {"name": name},
            "index_1": [0.01 * i for i in range(rows)], "index_2": [0.001 * j for j in range(columns)],
            "tables": {}, "rounds": 1, "points": points, "status": "pass", "cpu_s": 10.0, **fields}


def write_build(folder, arcs=ARCS, **fields):
    for cell, cell_arcs in arcs.items():
        states = folder / "states" / f"{cell}.json"
        states.parent.mkdir(parents=True, exist_ok=True)
        states.write_text(json.dumps({"cell": cell, "arcs": [{"name": arc[0]} for arc in cell_arcs]}))
        for arc in cell_arcs:
            path = folder / "arcs" / CORNER / cell / f"{arc[0]}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(arc_data(cell, *arc, **fields)))
        (folder / "arcs" / CORNER / cell / "capacitance.json").write_text(json.dumps({"cell": cell, "pins": {}}))
    return folder


def arc_file(folder, cell, name):
    return folder / "arcs" / CORNER / cell / f"{name}.json"


def by_cell(data):
    return {cell["cell"]: cell for cell in data["cells"]}


# figures and report

def test_least_mean_most_and_shapes(tmp_path):
    build = write_build(tmp_path, **NEWER)
    data = bench.figures(bench.passed_arcs(build, CORNER), CORNER, 600.0, 100.0, 4)
    cells = by_cell(data)
    nor3, mux2i = cells[NOR3], cells[MUX2I]
    assert (nor3["points_least"], nor3["points_mean"], nor3["points_most"]) == (100, 200, 300)
    assert (mux2i["points_least"], mux2i["points_mean"], mux2i["points_most"]) == (90, 245, 400)
    assert (nor3["shape_smallest"], nor3["shape_largest"]) == ("7x7", "11x13")
    assert (mux2i["shape_smallest"], mux2i["shape_largest"]) == ("7x7", "13x22")
    assert nor3["cpu_s"] == 30.0 and nor3["load_cpu_s"] == 7.5 and nor3["blocks"] == 150
    assert nor3["retried_share"] == pytest.approx(9 / 600)
    assert data["arcs"] == 5 and data["arc_cpu_s"] == 50.0
    assert data["points_mean"] == pytest.approx(1090 / 5)
    text = bench.report(data)
    assert "7x7..11x13" in text and "100, 200.0, 300" in text and "1.5%" in text


def test_fields_of_older_builds_shown_as_blank(tmp_path):
    build = write_build(tmp_path)
    data = bench.figures(bench.passed_arcs(build, CORNER), CORNER, 600.0, 100.0, 4)
    for cell in data["cells"]:
        assert cell["load_cpu_s"] is None and cell["blocks"] is None and cell["retried_share"] is None
    row = next(line for line in bench.report(data).splitlines() if line.startswith("nor3_4"))
    assert row.split()[-5:] == ["30.0", "s", "-", "-", "-"]


def test_one_arc_without_the_field_blanks_its_cell(tmp_path):
    build = write_build(tmp_path, **NEWER)
    path = arc_file(build, NOR3, "B_Y__A0_C0")
    data = json.loads(path.read_text())
    del data["load_cpu_s"]
    path.write_text(json.dumps(data))
    cells = by_cell(bench.figures(bench.passed_arcs(build, CORNER), CORNER, 600.0, 100.0, 4))
    assert cells[NOR3]["load_cpu_s"] is None and cells[MUX2I]["load_cpu_s"] == 5.0


@pytest.mark.parametrize("minutes, met", [(50.01, False), (49.99, True), (50, True)])
def test_cpu_goal(minutes, met):
    arcs = {(NOR3, "A_Y"): arc_data(NOR3, "A_Y", 100, 7, 7)}
    data = bench.figures(arcs, CORNER, minutes * 60, 100.0, 4)
    assert data["goals"]["cpu_minutes"]["met"] is met
    assert f"goal at most 50 min: {'met' if met else 'miss'}" in bench.report(data)


@pytest.mark.parametrize("points, met", [([150] * 99 + [151], False), ([150] * 100, True), ([149, 151], True)])
def test_points_goal(points, met):
    arcs = {(NOR3, f"arc{index}"): arc_data(NOR3, f"arc{index}", count, 7, 7) for index, count in enumerate(points)}
    data = bench.figures(arcs, CORNER, 60.0, 100.0, 4)
    assert data["goals"]["points_per_arc"]["met"] is met
    assert f"goal at most 150: {'met' if met else 'miss'}" in bench.report(data)


# arcs that did not pass

def fail(path):
    data = json.loads(path.read_text())
    data.update(status="fail", reason="a measure failed")
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("damage", [fail, lambda path: path.unlink(), lambda path: path.write_text('{"cell": '),
                                    lambda path: path.write_text("[]")],
                         ids=["failed", "missing", "garbled", "not an arc"])
def test_arc_that_did_not_pass(tmp_path, damage):
    build = write_build(tmp_path)
    path = arc_file(build, MUX2I, "S_Y__A00_A11")
    damage(path)
    with pytest.raises(BenchError, match="S_Y__A00_A11"):
        bench.passed_arcs(build, CORNER)


@pytest.mark.parametrize("text", ['{"cell": "cell_a"}', '{"cell": "cell_a", "arcs": [{"label": "A_Y"}]}'])
def test_states_file_without_arc_names_fails(tmp_path, text):
    (tmp_path / "states").mkdir()
    (tmp_path / "states" / "cell_a.json").write_text(text)
    with pytest.raises(BenchError, match="lists no arcs by name"):
        expected_arcs(tmp_path, "tt_025C_1v80")


def test_missed_arc_is_named_with_the_others(tmp_path):
    build = write_build(tmp_path)
    path = arc_file(build, NOR3, "C_Y__A0_B0")
    data = json.loads(path.read_text())
    data["status"] = "miss"
    path.write_text(json.dumps(data))
    arc_file(build, MUX2I, "A0_Y__A10_S0").unlink()
    with pytest.raises(BenchError, match="2 of 5 arcs") as error:
        bench.passed_arcs(build, CORNER)
    assert "C_Y__A0_B0.json has status miss" in str(error.value)
    assert "A0_Y__A10_S0.json is missing" in str(error.value)


# run

@pytest.fixture
def make(monkeypatch):
    """make replaced by a writer of the synthetic build; the commands it was given are kept."""
    commands = []

    def fake(command, cwd, env):
        commands.append(command)
        fake.environments.append(env)
        build = next(word for word in command if word.startswith("BUILD=")).split("=", 1)[1]
        write_build(Path(build), **NEWER)
        return subprocess.CompletedProcess(command, fake.returncode)

    fake.returncode = 0
    fake.commands = commands
    fake.environments = []
    monkeypatch.setattr(bench.subprocess, "run", fake)
    return fake


def test_run_writes_figures(tmp_path, make, capsys):
    build = tmp_path / "bench"
    assert cli.main(["bench", CORNER, "--build", str(build), "--jobs", "3"]) == 0
    command = make.commands[0]
    assert command[:4] == ["make", "--no-print-directory", "-j", "3"]
    assert command[-2:] == [f"BUILD={build}", f"{build}/lib/{CORNER}.lib"]
    saved = json.loads((build / "bench.json").read_text())
    assert saved["arcs"] == 5 and saved["jobs"] == 3
    assert f"{CORNER}: 5 arcs of 2 cells" in capsys.readouterr().out


def test_run_ignores_a_shared_cache(tmp_path, make, monkeypatch):
    monkeypatch.setenv("IVAGE_CACHE", str(tmp_path / "shared"))
    build = tmp_path / "bench"
    bench.run(CORNER, build, 2)
    assert make.environments[0]["IVAGE_CACHE"] == str(build / "cache")


def test_run_needs_an_empty_folder(tmp_path, make):
    build = tmp_path / "bench"
    build.mkdir()
    (build / "cache").mkdir()
    with pytest.raises(BenchError, match="not empty"):
        bench.run(CORNER, build, 2)
    assert make.commands == []


def test_run_in_an_empty_folder(tmp_path, make):
    build = tmp_path / "bench"
    build.mkdir()
    assert bench.run(CORNER, build, 2)["arcs"] == 5


def test_failed_make(tmp_path, make):
    make.returncode = 2
    build = tmp_path / "bench"
    with pytest.raises(BenchError, match="exit code 2"):
        bench.run(CORNER, build, 2)
    assert not (build / "bench.json").exists()


def test_run_with_a_failed_arc(tmp_path, monkeypatch, capsys):
    def fake(command, cwd, env):
        build = Path(command[-2].split("=", 1)[1])
        write_build(build)
        fail(arc_file(build, NOR3, "A_Y__B0_C0"))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(bench.subprocess, "run", fake)
    build = tmp_path / "bench"
    assert cli.main(["bench", CORNER, "--build", str(build), "--jobs", "1"]) == 1
    assert "A_Y__B0_C0.json has status fail" in capsys.readouterr().err
    assert not (build / "bench.json").exists()


# comparison

def test_compare(tmp_path):
    before = write_build(tmp_path / "before")
    after = write_build(tmp_path / "after", arcs={
        NOR3: [("A_Y__B0_C0", 120, 9, 9), ("B_Y__A0_C0", 100, 7, 7), ("C_Y__A0_B0", 140, 9, 11)],
        MUX2I: [("A0_Y__A10_S0", 49, 7, 7), ("S_Y__A00_A11", 150, 11, 13)],
    })
    output = tmp_path / "points.csv"
    assert cli.main(["bench", CORNER, "--compare", str(before), str(after), "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith(f"# generated by ivage bench {CORNER} --compare")
    assert lines[1:] == [
        "cell,arc,points_before,shape_before,points_after,shape_after",
        f"{MUX2I},A0_Y__A10_S0,90,7x7,49,7x7",
        f"{MUX2I},S_Y__A00_A11,400,13x22,150,11x13",
        f"{NOR3},A_Y__B0_C0,300,11x13,120,9x9",
        f"{NOR3},B_Y__A0_C0,100,7x7,100,7x7",
        f"{NOR3},C_Y__A0_B0,200,9x11,140,9x11",
    ]


def test_compare_prints_without_output(tmp_path, capsys):
    before = write_build(tmp_path / "before")
    after = write_build(tmp_path / "after")
    assert cli.main(["bench", CORNER, "--compare", str(before), str(after)]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 7


def test_compare_arc_in_one_build(tmp_path):
    before = write_build(tmp_path / "before")
    after = write_build(tmp_path / "after")
    arc_file(after, NOR3, "B_Y__A0_C0").unlink()
    with pytest.raises(BenchError, match=f"{NOR3} B_Y__A0_C0 is only in {before}"):
        bench.compare(CORNER, before, after)
    with pytest.raises(BenchError, match=f"{NOR3} B_Y__A0_C0 is only in {before}"):
        bench.compare(CORNER, after, before)


def test_compare_garbled_arc(tmp_path):
    before = write_build(tmp_path / "before")
    after = write_build(tmp_path / "after")
    arc_file(after, MUX2I, "A0_Y__A10_S0").write_text("{")
    with pytest.raises(BenchError, match="A0_Y__A10_S0.json cannot be read"):
        bench.compare(CORNER, before, after)


# table changes between two builds

def with_tables(folder, cell, name, index_1, index_2, function):
    path = arc_file(folder, cell, name)
    data = json.loads(path.read_text())
    data["index_1"], data["index_2"] = index_1, index_2
    data["tables"] = {table: [[function(table, slew, load) for load in index_2] for slew in index_1]
                      for table in bench.TABLES}
    path.write_text(json.dumps(data))


def tabled_builds(tmp_path, before_value, after_value):
    folders = [write_build(tmp_path / name, arcs={NOR3: [("A_Y__B0_C0", 9, 3, 3)]}) for name in ("before", "after")]
    with_tables(folders[0], NOR3, "A_Y__B0_C0", [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], before_value)
    # the after grid has a refined row and column of its own
    with_tables(folders[1], NOR3, "A_Y__B0_C0", [0.01, 0.05, 0.1, 1.0], [0.001, 0.01, 0.03, 0.1], after_value)
    return folders


def base(table, slew, load):
    return 0.02 + 0.5 * slew + 4.0 * load + bench.TABLES.index(table) * 0.01


@pytest.mark.parametrize("large, small", [((0.01, 0.01), (0.1, 0.001)), ((0.1, 0.001), (0.01, 0.01))])
def test_changes_take_the_largest_share_at_shared_points_in_either_order(tmp_path, large, small):
    # cell_rise moves by 3 ps at one shared point and by 1 ps at another, and by far more at the
    # refined points, which the before grid lacks
    def after(table, slew, load):
        value = base(table, slew, load)
        if table == "cell_rise" and (slew, load) == large:
            return value + 0.003
        if table == "cell_rise" and (slew, load) == small:
            return value + 0.001
        return value + (1.0 if slew == 0.05 or load == 0.03 else 0.0)

    for first, second in ((base, after), (after, base)):
        before_folder, after_folder = tabled_builds(tmp_path / first.__name__, first, second)
        rows = list(csv.DictReader(bench.changes(CORNER, before_folder, after_folder).splitlines()[1:]))
        rise = next(row for row in rows if row["table"] == "cell_rise")
        assert (float(rise["slew"]), float(rise["load"])) == large
        old, new = float(rise["before"]), float(rise["after"])
        assert abs(old - new) == pytest.approx(0.003, rel=1e-3)
        assert float(rise["share"]) == pytest.approx(0.003 / max(0.002, 0.05 * new), rel=1e-3)
        assert float(rise["change_pct"]) == pytest.approx(100 * (old - new) / new, abs=1e-3)
        assert {row["table"]: float(row["share"]) for row in rows if row["table"] != "cell_rise"} == {
            "cell_fall": 0.0, "rise_transition": 0.0, "fall_transition": 0.0}


def test_changes_without_shared_points_fail(tmp_path):
    before_folder, after_folder = tabled_builds(tmp_path, base, base)
    with_tables(after_folder, NOR3, "A_Y__B0_C0", [0.02, 0.2], [0.002, 0.02], base)
    with pytest.raises(BenchError, match="share no point"):
        bench.changes(CORNER, before_folder, after_folder)


def test_changes_of_a_failed_or_garbled_arc_fail(tmp_path):
    before_folder, after_folder = tabled_builds(tmp_path, base, base)
    path = arc_file(after_folder, NOR3, "A_Y__B0_C0")
    path.write_text(json.dumps({"status": "fail", "reason": "point failed"}))
    with pytest.raises(BenchError, match="has no tables"):
        bench.changes(CORNER, before_folder, after_folder)
    path.write_text("{")
    with pytest.raises(BenchError, match="cannot be read"):
        bench.changes(CORNER, before_folder, after_folder)
