import shutil

import pytest

from ivage.kit import REFERENCE_LIB, Kit, reference


@pytest.fixture(scope="session")
def kit_cache(tmp_path_factory):
    """The kit's header and grids, read once per session."""
    folder = tmp_path_factory.mktemp("kit_reference")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(folder))
        reference(Kit())
    return folder / "kit" / f"sky130_fd_sc_hd__{REFERENCE_LIB}.json"


@pytest.fixture
def kit_build(tmp_path, monkeypatch, kit_cache):
    """An empty build folder of the test's own, holding only the kit cache."""
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    (folder / "kit").mkdir(parents=True)
    shutil.copy(kit_cache, folder / "kit" / kit_cache.name)
    return folder
