import pytest

from ivage import kit as kit_module
from ivage.kit import CacheError, Kit, KitError, cache_dir, header, kit_library, read_reference, reference

CLKINV = "sky130_fd_sc_hd__clkinv_8"

# The kit's clkinv_8 Y from A grid at two corners, as its libraries print them.
TT_LOADS_LAST = 1.38154
SS_SLEWS = [0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0]
SS_LOADS_LAST = 2.82517


def test_each_kit_corner_has_its_own_grid(kit_build):
    kit = Kit()
    tt = reference(kit)["grids"][CLKINV]["Y/A"]
    ss = reference(kit, "ss_100C_1v60")
    grid = ss["grids"][CLKINV]["Y/A"]
    assert grid["index_1"] == pytest.approx(SS_SLEWS)
    assert grid["index_2"][-1] == pytest.approx(SS_LOADS_LAST)
    assert tt["index_2"][-1] == pytest.approx(TT_LOADS_LAST)
    assert ss["source"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert ss["header"] == reference(kit)["header"]


@pytest.mark.parametrize("corner, library", [
    ("tt_025C_1v80", "tt_025C_1v80"),
    ("tt_100C_1v80", "tt_100C_1v80"),
    ("ff_n40C_1v95_nbti_10y_sp50", "ff_n40C_1v95"),
    ("ss_100C_1v60_nbti_10y_dc", "ss_100C_1v60"),
    ("tt_125C_1v80", "tt_025C_1v80"),
    ("tt_n40C_1v80_nbti_10y_sp50", "tt_025C_1v80"),
    ("tt_150C_1v80_nbti_10y_dc", "tt_025C_1v80"),
])
def test_a_corner_takes_the_library_of_its_operating_point(corner, library):
    kit = Kit()
    assert kit_library(kit, corner) == kit.liberty(library)


@pytest.mark.parametrize("corner", ["ss_025C_1v60", "tt_125C_1v79", "ff_100C_1v80_nbti_10y_sp50"])
def test_a_corner_the_kit_does_not_ship_fails(kit_build, corner):
    with pytest.raises(KitError, match="ships no library"):
        reference(Kit(), corner)
    with pytest.raises(KitError, match="ships no library"):
        header(Kit(), corner)


def test_header_is_read_ahead_of_the_first_cell(kit_build):
    assert header(Kit(), "ff_n40C_1v95") == reference(Kit())["header"]


HEAD = """library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    slew_derate_from_library : 1.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
"""
CELL = """    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 1.0;
    }
}
"""


@pytest.fixture
def own_kit(tmp_path, monkeypatch):
    """A kit folder of the test's own, holding one library file that the test writes."""
    folder = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")
    return folder / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_own_header_is_read(own_kit):
    own_kit.write_text(HEAD + CELL)
    found = header(Kit())
    assert found["slew_upper_threshold_pct_fall"] == 80.0
    assert found["capacitive_load_unit"] == [1.0, "pf"]


def test_header_without_a_cell_fails(own_kit):
    own_kit.write_text(HEAD + "}\n")
    with pytest.raises(KitError, match="holds no cell"):
        header(Kit())


def test_header_missing_a_threshold_fails(own_kit):
    own_kit.write_text(HEAD.replace("    slew_lower_threshold_pct_fall : 20.0;\n", "") + CELL)
    with pytest.raises(KitError, match="has no slew_lower_threshold_pct_fall"):
        header(Kit())


@pytest.mark.parametrize("cells", [[], [CELL, CELL]])
def test_grid_of_a_cell_missing_or_twice_fails(own_kit, cells):
    other = CELL.replace("clkinv_8", "nor3_4")[:-2]
    own_kit.write_text(HEAD + other + "".join(cell[:-2] for cell in cells) + "}\n")
    with pytest.raises(KitError, match=f"holds {len(cells)} cells named sky130_fd_sc_hd__clkinv_8"):
        read_reference(Kit(), ["clkinv_8"])


def test_missing_library_fails(own_kit):
    with pytest.raises(KitError, match="ships no library at tt_025C_1v80"):
        header(Kit())
    with pytest.raises(KitError, match="ships no library at tt_125C_1v80"):
        header(Kit(), "tt_125C_1v80")


@pytest.fixture
def fresh_key():
    """The key of each library is computed anew, before and after the test."""
    kit_module._reference_key.cache_clear()
    yield kit_module.reference_key
    kit_module._reference_key.cache_clear()


def test_reference_key_follows_the_liberty_parser_version(own_kit, monkeypatch, fresh_key):
    own_kit.write_text(HEAD + CELL)
    path = kit_module.kit_library(Kit())
    keys = []
    for version in ("0.0.29", "0.0.30", "0.0.29"):
        monkeypatch.setattr(kit_module, "parser_version", lambda version=version: version)
        kit_module._reference_key.cache_clear()
        keys.append(fresh_key(path))
    assert keys[0] != keys[1]
    assert keys[0] == keys[2]


def test_reference_key_fails_without_liberty_parser(own_kit, monkeypatch, fresh_key):
    own_kit.write_text(HEAD + CELL)
    path = kit_module.kit_library(Kit())

    def missing(name):
        raise kit_module.importlib.metadata.PackageNotFoundError(name)

    monkeypatch.setattr(kit_module.importlib.metadata, "version", missing)
    with pytest.raises(kit_module.importlib.metadata.PackageNotFoundError):
        fresh_key(path)


def test_reference_is_read_once_for_each_library_content(own_kit, tmp_path, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path / "build"))
    monkeypatch.setenv("IVAGE_CACHE", str(tmp_path / "cache"))
    calls = []

    def read(kit, cells, corner):
        calls.append(corner)
        return {"source": str(kit.liberty(corner)), "header": {}, "grids": {"read": len(calls)}}

    monkeypatch.setattr(kit_module, "read_reference", read)
    own_kit.write_text(HEAD + CELL)
    first = reference(Kit())
    assert reference(Kit()) == first
    assert len(calls) == 1
    assert len(list((tmp_path / "cache" / "kit").glob("*.json"))) == 1

    own_kit.write_text(HEAD.replace("80.0", "70.0") + CELL)
    assert reference(Kit())["grids"] == {"read": 2}
    assert len(list((tmp_path / "cache" / "kit").glob("*.json"))) == 2


# cache folder

@pytest.fixture
def no_cache_named(monkeypatch):
    monkeypatch.delenv("IVAGE_CACHE", raising=False)
    monkeypatch.delenv("XDG_CACHE_HOME", raising=False)


def test_cache_defaults_to_the_user_cache_folder(no_cache_named, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    assert cache_dir() == tmp_path / "home" / ".cache" / "ivage"
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "xdg"))
    assert cache_dir() == tmp_path / "xdg" / "ivage"
    monkeypatch.setenv("IVAGE_CACHE", str(tmp_path / "named"))
    assert cache_dir() == tmp_path / "named"
    assert (tmp_path / "named").is_dir()


@pytest.mark.parametrize("name, value, message", [
    ("HOME", "", "HOME is empty"),
    ("HOME", "home", "HOME is relative"),
    ("XDG_CACHE_HOME", "", "XDG_CACHE_HOME is empty"),
    ("XDG_CACHE_HOME", "cache", "XDG_CACHE_HOME is relative"),
])
def test_empty_or_relative_home_is_refused(no_cache_named, tmp_path, monkeypatch, name, value, message):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv(name, value)
    with pytest.raises(CacheError, match=f"{message}.*IVAGE_CACHE"):
        cache_dir()
    assert not list(tmp_path.iterdir())


def test_no_home_at_all_is_refused(no_cache_named, monkeypatch):
    monkeypatch.delenv("HOME", raising=False)
    with pytest.raises(CacheError, match="IVAGE_CACHE"):
        cache_dir()


def test_an_empty_ivage_cache_names_no_folder(no_cache_named, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("IVAGE_CACHE", "")
    assert cache_dir() == tmp_path / "home" / ".cache" / "ivage"


def test_a_cache_folder_that_cannot_be_written_fails(tmp_path, monkeypatch):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    monkeypatch.setenv("IVAGE_CACHE", str(blocker / "cache"))
    with pytest.raises(CacheError, match="cannot be written"):
        cache_dir()


def test_the_command_stops_with_the_refusal(tmp_path, monkeypatch, capsys):
    from ivage.cli import main

    monkeypatch.delenv("IVAGE_CACHE", raising=False)
    monkeypatch.setenv("HOME", "")
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path / "build"))
    assert main(["study", "--devices"]) == 1
    assert "IVAGE_CACHE" in capsys.readouterr().err
