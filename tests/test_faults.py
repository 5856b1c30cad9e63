import ast
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from ivage.kit import GRID_READERS

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))

# What a cache entry keeps between runs: ngspice's result lines parsed into records, and the kit's
# grids and conventions read from its Liberty. A planted patch in any of these would not reach a
# point or grid that is already cached, so no fault of tests/faults may touch them.
CACHED = {
    "ivage/spice.py": {"RESULT_PREFIX", "_FATAL", "_STOPPED", "_INTERRUPTED", "_RUN_START", "SPICEINIT", "run",
                       "parse_results", "parse_record", "check_session_lines", "Session.start", "Session._clear_stop",
                       "Session._read_until", "Session.run", "Session._run"},
    "ivage/kit.py": {function.__qualname__ for function in GRID_READERS} | {"reference"},
}

# names that only the result readers use
RESULT_NAMES = {"RESULT_PREFIX", "_FATAL", "_STOPPED", "_INTERRUPTED", "_RUN_START", "parse_record", "parse_results",
                "check_session_lines", "_read_until"}


def definitions(source):
    """AST dump of each module-level name: functions, class methods and assignments."""
    found = {}
    for node in ast.parse(source).body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            found[node.name] = ast.dump(node)
        elif isinstance(node, ast.ClassDef):
            rest = []
            for item in node.body:
                if isinstance(item, (ast.FunctionDef, ast.AsyncFunctionDef)):
                    found[f"{node.name}.{item.name}"] = ast.dump(item)
                else:
                    rest.append(ast.dump(item))
            found[node.name] = "\n".join(rest)
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            for target in targets:
                for name in ast.walk(target):
                    if isinstance(name, ast.Name):
                        found[name.id] = ast.dump(node)
    return found


def patched_files(text):
    names = [line.split()[1] for line in text.splitlines() if line.startswith("+++ ")]
    if not names:
        raise ValueError("the patch names no file")
    return [name.split("/", 1)[1] for name in names]


def touched(patch, root=ROOT):
    """Names that a patch changes, by file, from the AST before and after it is applied to a copy."""
    text = Path(patch).read_text()
    files = patched_files(text)
    with_copy = Path(tempfile.mkdtemp(prefix="fault-"))
    try:
        for name in files:
            source = root / name
            if not source.is_file():
                raise ValueError(f"{patch} patches {name}, which does not exist")
            (with_copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, with_copy / name)
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(Path(patch).resolve())],
                              cwd=with_copy, capture_output=True, text=True)
        if done.returncode != 0:
            raise ValueError(f"{patch} does not apply: {done.stdout.strip()}")
        changes = {}
        for name in files:
            if not name.endswith(".py"):
                changes[name] = {"*"}
                continue
            before = definitions((root / name).read_text())
            after = definitions((with_copy / name).read_text())
            changes[name] = {key for key in before.keys() | after.keys() if before.get(key) != after.get(key)}
        return changes
    finally:
        shutil.rmtree(with_copy, ignore_errors=True)


def cached_code(changes):
    return sorted(f"{name}:{key}" for name, keys in changes.items()
                  for key in keys if key == "*" or key in CACHED.get(name, ()))


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_planted_fault_leaves_cached_code_alone(patch):
    changes = touched(patch)
    assert any(changes.values()), f"{patch.name} changes nothing"
    assert cached_code(changes) == []


def test_every_cached_name_exists():
    for name, keys in CACHED.items():
        assert keys <= definitions((ROOT / name).read_text()).keys()


def functions(tree):
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            yield node.name, node
        elif isinstance(node, ast.ClassDef):
            for item in node.body:
                if isinstance(item, (ast.FunctionDef, ast.AsyncFunctionDef)):
                    yield f"{node.name}.{item.name}", item


def test_every_reader_of_result_lines_is_listed():
    for path in sorted((ROOT / "ivage").rglob("*.py")):
        module = path.relative_to(ROOT).as_posix()
        for name, node in functions(ast.parse(path.read_text())):
            used = {child.id for child in ast.walk(node) if isinstance(child, ast.Name)}
            used |= {child.attr for child in ast.walk(node) if isinstance(child, ast.Attribute)}
            if used & RESULT_NAMES:
                assert name in CACHED.get(module, ()), f"{module}:{name} reads result lines and is not in CACHED"


def test_every_reader_of_result_lines_enters_the_key():
    from ivage import spice

    source = (ROOT / "ivage" / "spice.py").read_text()
    readers = {name for name, node in functions(ast.parse(source))
               if ({child.id for child in ast.walk(node) if isinstance(child, ast.Name)}
                   | {child.attr for child in ast.walk(node) if isinstance(child, ast.Attribute)}) & RESULT_NAMES}
    readers |= {name for name in RESULT_NAMES if name in definitions(source)}
    assert readers <= set(spice.READER_NAMES)


# the guard itself, on patches of its own

HEADER = "This patch is a deliberate test bug for the fault guard.\n\n"


def hunk(path, old, new):
    """A one-line patch of `path` that replaces `old` with `new`, with three lines of context."""
    lines = (ROOT / path).read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line == old)
    before, after = lines[max(0, index - 3):index], lines[index + 1:index + 4]
    start = index - len(before) + 1
    size = len(before) + 1 + len(after)
    body = [f" {line}" for line in before] + [f"-{old}", f"+{new}"] + [f" {line}" for line in after]
    return (HEADER + f"--- a/{path}\n+++ b/{path}\n@@ -{start},{size} +{start},{size} @@\n"
            + "\n".join(body) + "\n")


@pytest.fixture
def planted(tmp_path):
    def write(text):
        path = tmp_path / "case.patch"
        path.write_text(text)
        return path
    return write


def test_a_patch_in_the_record_parser_is_caught(planted):
    patch = planted(hunk("ivage/spice.py", "            record[key] = float(value)",
                         "            record[key] = 2 * float(value)"))
    assert touched(patch) == {"ivage/spice.py": {"parse_record"}}
    assert cached_code(touched(patch)) == ["ivage/spice.py:parse_record"]


def test_a_patch_of_the_result_prefix_is_caught(planted):
    patch = planted(hunk("ivage/spice.py", 'RESULT_PREFIX = "ivage:"', 'RESULT_PREFIX = "ivage"'))
    assert cached_code(touched(patch)) == ["ivage/spice.py:RESULT_PREFIX"]


def test_a_patch_beside_the_readers_passes(planted):
    patch = planted(hunk("ivage/spice.py", "    return render(template, **context)",
                         "    return render(template, **dict(context))"))
    assert touched(patch) == {"ivage/spice.py": {"render_deck"}}
    assert cached_code(touched(patch)) == []


def test_a_patch_of_the_kit_reader_is_caught(planted):
    patch = planted(hunk("ivage/kit.py", '        "slew_derate_from_library": float(value("slew_derate_from_library")),',
                         '        "slew_derate_from_library": 1.0,'))
    assert cached_code(touched(patch)) == ["ivage/kit.py:read_header"]


def test_a_patch_that_does_not_apply_fails(planted):
    text = hunk("ivage/spice.py", "    return render(template, **context)", "    return None")
    with pytest.raises(ValueError, match="does not apply"):
        touched(planted(text.replace("render(template, **context)", "render(template)")))


def test_a_patch_of_a_missing_file_fails(planted):
    text = hunk("ivage/spice.py", "    return render(template, **context)", "    return None")
    with pytest.raises(ValueError, match="does not exist"):
        touched(planted(text.replace("ivage/spice.py", "ivage/nothing.py")))


def test_a_patch_that_names_no_file_fails(planted):
    with pytest.raises(ValueError, match="names no file"):
        touched(planted(HEADER + "garbled\n"))
