import atexit
import os
import shutil
import tempfile

import pytest

from ivage.kit import REFERENCE_LIB, Kit, cache_dir, reference

# pytest's runs go to a cache of its own unless IVAGE_CACHE names one to share, as CI does
if not os.environ.get("IVAGE_CACHE"):
    os.environ["IVAGE_CACHE"] = tempfile.mkdtemp(prefix="ivage-pytest-cache-")
    atexit.register(shutil.rmtree, os.environ["IVAGE_CACHE"], ignore_errors=True)

# the kit corners whose grids the tests read
KIT_CORNERS = (REFERENCE_LIB, "ss_100C_1v60")


@pytest.fixture(scope="session")
def kit_cache(tmp_path_factory):
    """The kit's header and grids at the corners the tests read, each read once per session, or
    found in a shared cache that IVAGE_CACHE names."""
    folder = tmp_path_factory.mktemp("kit_reference")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(folder))
        for corner in KIT_CORNERS:
            reference(Kit(), corner)
        return sorted((cache_dir() / "kit").glob("*.json"))


def fill_kit_cache(grids):
    """The kit's grids in the cache folder of the build that IVAGE_BUILD names, where they are not already."""
    (cache_dir() / "kit").mkdir(parents=True, exist_ok=True)
    for path in grids:
        target = cache_dir() / "kit" / path.name
        if not target.exists():
            shutil.copy(path, target)


@pytest.fixture
def kit_build(tmp_path, monkeypatch, kit_cache):
    """An empty build folder of the test's own, whose cache holds the kit's grids."""
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    fill_kit_cache(kit_cache)
    return folder


@pytest.fixture(scope="session")
def nor3_build(tmp_path_factory, kit_cache):
    """nor3_4 extracted, its States file and its tt_025C_1v80 netlist, in a build folder of the session's own."""
    import argparse

    from ivage import age, states
    from ivage.extract import extract

    folder = tmp_path_factory.mktemp("nor3_build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(folder))
        fill_kit_cache(kit_cache)
        extract(Kit(), "sky130_fd_sc_hd__nor3_4")
        states.main(argparse.Namespace(cell="sky130_fd_sc_hd__nor3_4"))
        age.age("sky130_fd_sc_hd__nor3_4", REFERENCE_LIB)
    return folder


@pytest.fixture(scope="session")
def ring_inputs(tmp_path_factory, kit_cache):
    """The ring's sensitivity curves and the Stress stage's terms at the fit test's temperatures, with
    clkinv_8 extracted in a build folder of the session's own. The rings come from the cache that
    IVAGE_CACHE names where the ring step has run them, and are simulated otherwise."""
    from ivage import fit, ring, states
    from ivage.extract import extract

    folder = tmp_path_factory.mktemp("ring_build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(folder))
        fill_kit_cache(kit_cache)
        extract(Kit(), ring.CELL)
        states.write(states.states(ring.CELL))
        return fit.inputs([fit.Point(1.0, temp, -1.0) for temp in fit.TEST_TEMPS])
