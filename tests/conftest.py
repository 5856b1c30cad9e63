import shutil

import pytest

from ivage.kit import REFERENCE_LIB, Kit, reference

# the kit corners whose grids the tests read
KIT_CORNERS = (REFERENCE_LIB, "ss_100C_1v60")


@pytest.fixture(scope="session")
def kit_cache(tmp_path_factory):
    """The kit's header and grids at the corners the tests read, each read once per session."""
    folder = tmp_path_factory.mktemp("kit_reference")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(folder))
        for corner in KIT_CORNERS:
            reference(Kit(), corner)
    return sorted((folder / "kit").glob("*.json"))


@pytest.fixture
def kit_build(tmp_path, monkeypatch, kit_cache):
    """An empty build folder of the test's own, holding only the kit cache."""
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    (folder / "kit").mkdir(parents=True)
    for path in kit_cache:
        shutil.copy(path, folder / "kit" / path.name)
    return folder
