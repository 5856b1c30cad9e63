import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "tests" / "cases" / "shared_cache_run.py"
PATCH = ROOT / "tests" / "faults" / "sign_flip.patch"


def copy_of_project(folder, patch=None):
    for name in ("ivage", "corners"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder, check=True,
                       capture_output=True)
    return folder


def counted_run(folder, cache):
    environment = dict(os.environ, IVAGE_CACHE=str(cache), IVAGE_BUILD=str(folder / "build"), PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, str(RUN)], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_copies_sharing_a_cache_simulate_only_what_a_patch_changes(tmp_path):
    cache = tmp_path / "cache"
    first = counted_run(copy_of_project(tmp_path / "one"), cache)
    assert all(first[part]["simulated"] > 0 for part in ("fresh", "aged"))

    # the same code in another folder reads every run from the cache
    second = counted_run(copy_of_project(tmp_path / "elsewhere" / "two"), cache)
    assert {part: counts["simulated"] for part, counts in second.items()} == {"fresh": 0, "stress": 0, "aged": 0}
    assert sum(counts["cached"] for counts in second.values()) == sum(
        counts["simulated"] + counts["cached"] for counts in first.values())

    # a planted patch of the Age stage changes the aged netlist, and so the aged decks alone
    third = counted_run(copy_of_project(tmp_path / "three", PATCH), cache)
    assert third["fresh"]["simulated"] == 0
    assert third["stress"]["simulated"] == 0
    assert third["aged"]["simulated"] == first["aged"]["simulated"]
