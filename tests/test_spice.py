import pytest

from ivage import spice
from ivage.errors import SimulationError
from ivage.kit import Kit

DECK = """* runner test
.include "{model}"
Vdd vdd 0 pwl(0 0 1p 1.8)
R1 vdd y {{r}}
C1 y 0 1p
.control
tran 10p 5n
meas tran rise when v(y)={threshold}
echo "ivage: rise=$&rise"
.endc
.end
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder, with the default cache in a user cache folder of the test's own."""
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path / "build"))
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "user"))
    monkeypatch.delenv("IVAGE_CACHE", raising=False)
    return tmp_path / "build"


def user_cache(build):
    return build.parent / "user" / "ivage"


def deck(tmp_path, resistance="1k", threshold=0.9):
    model = tmp_path / "values.spice"
    if not model.exists():
        model.write_text(f".param r={resistance}\n")
    return DECK.format(model=model, threshold=threshold)


def test_run_returns_records_and_caches(build, tmp_path):
    text = deck(tmp_path)
    first = spice.run(text, "case", expect=1)
    assert first[0]["rise"] == pytest.approx(0.693e-9, rel=0.02)
    assert len(list(user_cache(build).glob("*.json"))) == 1
    assert spice.run(text, "case", expect=1) == first
    assert len(list(user_cache(build).glob("*.json"))) == 1


def test_changed_included_file_misses_cache(build, tmp_path):
    text = deck(tmp_path)
    first = spice.run(text, "case")
    (tmp_path / "values.spice").write_text(".param r=2k\n")
    second = spice.run(text, "case")
    assert len(list(user_cache(build).glob("*.json"))) == 2
    assert second[0]["rise"] == pytest.approx(2 * first[0]["rise"], rel=0.02)


def test_cache_folder_is_named_by_ivage_cache(build, tmp_path, monkeypatch):
    shared = tmp_path / "shared"
    monkeypatch.setenv("IVAGE_CACHE", str(shared))
    spice.run(deck(tmp_path), "case", expect=1)
    assert len(list(shared.glob("*.json"))) == 1
    assert not user_cache(build).exists()


# cache keys

def checkout(root, netlist_text="* netlist\n.subckt cell a y\nR1 a y 1k\n.ends\n"):
    """A netlist under a checkout's build folder and an arc deck rendered against it."""
    netlist = root / "build" / "netlists" / "tt_025C_1v80" / "cell.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text)
    arc = {"name": "A_Y"}
    corner = {"name": "tt_025C_1v80", "process": "tt", "temp": 25, "vdd": 1.8}
    text = spice.render_deck("arc.sp.j2", arc=arc, cell="cell", corner=corner, models=Kit().models,
                             netlist=netlist.resolve(), options="method=gear", connections=["rel", "out"],
                             start=0, end="{vdd}")
    assert str(netlist.resolve()) in text
    return text, netlist


def test_two_checkouts_give_one_key(tmp_path):
    first, _ = checkout(tmp_path / "one")
    second, _ = checkout(tmp_path / "elsewhere" / "two")
    assert first != second
    assert spice.deck_key(first) == spice.deck_key(second)


def test_one_changed_byte_in_an_included_file_gives_another_key(tmp_path):
    text, netlist = checkout(tmp_path / "one")
    before = spice.deck_key(text)
    netlist.write_text(netlist.read_text().replace("1k", "2k"))
    assert spice.deck_key(text) != before


def test_a_changed_file_below_an_include_gives_another_key(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text(".param r=1k\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(".include inner.spice\n")
    text = f'.include "{outer}"\n'
    before = spice.deck_key(text)
    inner.write_text(".param r=1K\n")
    assert spice.deck_key(text) != before


def test_a_missing_included_file_fails_the_key(tmp_path):
    text, netlist = checkout(tmp_path / "one")
    netlist.unlink()
    with pytest.raises(SimulationError, match="does not exist"):
        spice.deck_key(text)


def test_a_missing_file_below_an_include_fails_the_key(tmp_path):
    outer = tmp_path / "outer.spice"
    outer.write_text(".include gone.spice\n")
    with pytest.raises(SimulationError, match="does not exist"):
        spice.deck_key(f'.include "{outer}"\n')


def test_failed_measure_is_an_error(build, tmp_path):
    with pytest.raises(SimulationError, match="measure failed"):
        spice.run(deck(tmp_path, threshold=5.0), "case")
    assert not list(user_cache(build).glob("*.json"))


def test_garbled_result_line_is_an_error():
    with pytest.raises(SimulationError, match="garbled"):
        spice.parse_results("ivage: rise=1.0e-9 fall=\n")
    with pytest.raises(SimulationError, match="garbled"):
        spice.parse_results("ivage: rise=1.0e-9 fall\n")
    with pytest.raises(SimulationError, match="garbled"):
        spice.parse_results("ivage: rise=abc\n")
    with pytest.raises(SimulationError, match="empty"):
        spice.parse_results("ivage:\n")


def test_wrong_count_of_result_lines_is_an_error(build, tmp_path):
    with pytest.raises(SimulationError, match="expected 2"):
        spice.run(deck(tmp_path), "case", expect=2)


def test_missing_include_is_an_error(build, tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        spice.run('* x\n.include "/nonexistent/file.spice"\n.end\n', "case")


def test_ngspice_error_exit_is_an_error(build, tmp_path):
    with pytest.raises(SimulationError, match="ngspice exited"):
        spice.run("* x\nR1 a\n.control\nquit 3\n.endc\n.end\n", "case")


def test_section_line_is_not_an_include(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.include part.spice\n.endl tt\n")
    (tmp_path / "part.spice").write_text("* part\n")
    found = spice.included_files(f'.lib "{library}" tt\n', tmp_path)
    assert found == [library.resolve(), (tmp_path / "part.spice").resolve()]


# interactive sessions

CIRCUIT = """* session test
.include "{model}"
.param rload=1k
Vdd vdd 0 pwl(0 0 1p 1.8)
R1 vdd y {{rload}}
C1 y 0 1p
.end
"""

BLOCK = """alterparam rload={resistance}
reset
tran 10p 5n
meas tran rise when v(y)={threshold}
echo "ivage: rise=$&rise"
destroy all
"""


def circuit(tmp_path):
    model = tmp_path / "values.spice"
    model.write_text("* nothing but a comment\n")
    return CIRCUIT.format(model=model)


def test_session_runs_blocks_in_one_ngspice(build, tmp_path):
    with spice.Session(circuit(tmp_path), "session") as session:
        one = session.run(BLOCK.format(resistance="1k", threshold=0.9))
        two = session.run(BLOCK.format(resistance="2k", threshold=0.9))
        assert session.blocks == 2
        assert session.load_cpu >= 0.0
        assert len(list((build / "work" / "session").rglob("session.log"))) == 1
    assert one[0]["rise"] == pytest.approx(0.693e-9, rel=0.02)
    assert two[0]["rise"] == pytest.approx(2 * 0.693e-9, rel=0.02)
    assert not list((build / "work" / "session").rglob("*"))


def test_session_cache_skips_ngspice(build, tmp_path):
    text = circuit(tmp_path)
    block = BLOCK.format(resistance="1k", threshold=0.9)
    with spice.Session(text, "first") as session:
        first = session.run(block)
    with spice.Session(text, "second") as session:
        assert session.run(block) == first
        assert session.process is None and session.blocks == 0
    with spice.Session(text, "third", cached=False) as session:
        assert session.run(block)[0]["rise"] == pytest.approx(first[0]["rise"])
        assert session.blocks == 1


def test_session_failed_measure_is_none(build, tmp_path):
    with spice.Session(circuit(tmp_path), "session") as session:
        records = session.run(BLOCK.format(resistance="1k", threshold=5.0))
    assert records == [{"rise": None}]


def test_session_failed_transient_is_an_error(build, tmp_path):
    with spice.Session(circuit(tmp_path), "session") as session:
        with pytest.raises(SimulationError, match="circuits loaded"):
            session.run("destroy all\nremcirc\n" + BLOCK.format(resistance="1k", threshold=0.9).replace("reset\n", ""))


def test_session_block_without_result_is_an_error(build, tmp_path):
    with spice.Session(circuit(tmp_path), "session") as session:
        with pytest.raises(SimulationError, match="no result"):
            session.run("echo nothing")


def test_session_that_ends_is_an_error(build, tmp_path):
    with spice.Session(circuit(tmp_path), "session") as session:
        with pytest.raises(SimulationError, match="ended"):
            session.run("quit")


def test_session_with_a_broken_circuit_is_an_error(build, tmp_path):
    with pytest.raises(SimulationError):
        broken = circuit(tmp_path).replace(".end", "X1 vdd z nosuchcell\n.end")
        with spice.Session(broken, "broken") as session:
            session.run(BLOCK.format(resistance="1k", threshold=0.9))


@pytest.mark.parametrize("line", ["ivage: rise=fast", "ivage: rise", "ivage:"])
def test_session_garbled_record_is_an_error(line):
    with pytest.raises(SimulationError):
        spice.parse_record(line, 1)


def test_session_agrees_with_a_batch_run(build, tmp_path):
    text = circuit(tmp_path)
    block = BLOCK.format(resistance="3k", threshold=0.6)
    with spice.Session(text, "session") as session:
        interactive = session.run(block)
    batch = spice.run(text.replace(".end", ".control\n" + block + ".endc\n.end"), "batch", expect=1)
    assert interactive == batch
    assert batch[0]["rise"] == pytest.approx(3e3 * 1e-12 * 0.4055, rel=0.02)


# runs ended by their stop condition

STOPPED_BLOCK = """alterparam rload=1k
reset
stop when v(y) > 1.2
tran 10p 5n
let last = time[length(time) - 1]
echo "ivage: last=$&last"
delete all
destroy all
"""


def test_session_run_stopped_by_its_condition_passes(build, tmp_path):
    with spice.Session(circuit(tmp_path), "session") as session:
        records = session.run(STOPPED_BLOCK)
        session.log.flush()
        log = next((build / "work" / "session").rglob("session.log")).read_text()
    assert "condition met" in log and "simulation interrupted" in log
    # v(y) = 1.8 (1 - exp(-t / 1 ns)) reaches 1.2 V at 1.10 ns, long before the stop time
    assert records[0]["last"] == pytest.approx(1.0986e-9, rel=0.03)


CONDITION = " Reference value :  0.00000e+001 : condition met: stop  when v(out) > 1.764"
INTERRUPTED = "tran simulation interrupted"
RUN = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"


@pytest.mark.parametrize("lines", [
    [RUN, CONDITION, "doAnalyses: pause requested", INTERRUPTED],
    [RUN, CONDITION, INTERRUPTED, RUN, CONDITION, INTERRUPTED],
    [RUN, "ivage: delay=1e-11"],
])
def test_interruption_after_its_condition_is_a_normal_end(lines):
    spice.check_session_lines(list(enumerate(lines, 1)), "block")


@pytest.mark.parametrize("lines", [
    [RUN, INTERRUPTED],
    [RUN, INTERRUPTED, CONDITION],
    [RUN, CONDITION, RUN, INTERRUPTED],
    [RUN, CONDITION, INTERRUPTED, RUN, INTERRUPTED],
    [RUN, CONDITION, "Error: Timestep too small; time = 1e-10, timestep = 1e-25: trouble with node out"],
])
def test_interruption_without_its_condition_fails(lines):
    with pytest.raises(SimulationError, match="line"):
        spice.check_session_lines(list(enumerate(lines, 1)), "block")


def test_a_condition_met_at_the_final_point_does_not_stop_the_next_run(build, tmp_path):
    # `time ge 5e-9` is met at the run's last point, so ngspice ends that run normally and keeps the request
    final = STOPPED_BLOCK.replace("stop when v(y) > 1.2", "stop when time ge 5e-9")
    with spice.Session(circuit(tmp_path), "session") as session:
        assert session.run(final)[0]["last"] == pytest.approx(5e-9)
        assert session.run(STOPPED_BLOCK.replace("stop when v(y) > 1.2\n", ""))[0]["last"] == pytest.approx(5e-9)
        assert session.run(STOPPED_BLOCK)[0]["last"] == pytest.approx(1.0986e-9, rel=0.03)


# run folders

def test_run_folder_goes_once_its_result_is_cached(build, tmp_path):
    spice.run(deck(tmp_path), "case", expect=1)
    assert not list((build / "work" / "case").rglob("*"))


def test_run_folder_stays_when_the_run_fails(build, tmp_path):
    with pytest.raises(SimulationError, match="measure failed"):
        spice.run(deck(tmp_path, threshold=5.0), "case")
    assert len(list((build / "work" / "case").rglob("run.log"))) == 1


def test_session_folder_stays_when_a_block_fails(build, tmp_path):
    with spice.Session(circuit(tmp_path), "session") as session:
        session.run(BLOCK.format(resistance="1k", threshold=0.9))
        with pytest.raises(SimulationError, match="no result"):
            session.run("echo nothing")
    assert len(list((build / "work" / "session").rglob("session.log"))) == 1


def test_session_folder_stays_when_the_caller_fails(build, tmp_path):
    with pytest.raises(RuntimeError):
        with spice.Session(circuit(tmp_path), "session") as session:
            session.run(BLOCK.format(resistance="1k", threshold=0.9))
            raise RuntimeError("arc failed")
    assert len(list((build / "work" / "session").rglob("session.log"))) == 1


def test_runs_are_counted(build, tmp_path):
    before = dict(spice.COUNTS)
    spice.run(deck(tmp_path), "case", expect=1)
    spice.run(deck(tmp_path), "case", expect=1)
    assert spice.COUNTS["simulated"] - before["simulated"] == 1
    assert spice.COUNTS["cached"] - before["cached"] == 1


# what else the key takes

def test_a_changed_reader_gives_another_key(tmp_path, monkeypatch):
    text, _ = checkout(tmp_path / "one")
    before = spice.deck_key(text)

    def parse_record(line, number):
        return {"changed": 1.0}

    monkeypatch.setattr(spice, "parse_record", parse_record)
    assert spice.deck_key(text) != before
    monkeypatch.undo()
    assert spice.deck_key(text) == before


def test_a_changed_result_pattern_gives_another_key(tmp_path, monkeypatch):
    text, _ = checkout(tmp_path / "one")
    before = spice.deck_key(text)
    monkeypatch.setattr(spice, "_FATAL", spice.re.compile(r"aborted", spice.re.I))
    assert spice.deck_key(text) != before


def test_a_changed_spiceinit_gives_another_key(tmp_path, monkeypatch):
    text, _ = checkout(tmp_path / "one")
    before = spice.deck_key(text)
    monkeypatch.setattr(spice, "SPICEINIT", spice.SPICEINIT + "set ngbehavior=ps\n")
    assert spice.deck_key(text) != before


def test_every_reader_name_is_found():
    assert len(set(spice.READER_NAMES)) == len(spice.READER_NAMES)
    spice.reader_digest()
