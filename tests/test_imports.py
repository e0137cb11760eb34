import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = "bocage_gmid"
PLANTED_CIRCLE = ROOT / "tests" / "faults" / "import_circle.patch"


def module_names(root):
    """Every module of the package under root, by dotted name ('bocage_gmid.layout' for its __init__)."""
    names = {}
    for path in sorted((root / PACKAGE).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def imported_modules(name, path, known):
    """The package's modules that a module imports anywhere in its code, inside functions too."""
    is_package = path.name == "__init__.py"
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = name.split(".")
                if not is_package:
                    base = base[:-1]
                base = base[:len(base) - node.level + 1]
                if not base:
                    raise ValueError(f"{path}: relative import above the package")
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module
            for alias in node.names:
                if f"{source}.{alias.name}" in known:
                    found.add(f"{source}.{alias.name}")
                elif source in known:
                    found.add(source)
    found.discard(name)
    return found


def import_graph(root):
    known = module_names(root)
    return {name: imported_modules(name, path, known) for name, path in known.items()}


def find_circle(graph):
    """One circle of imports as a list of modules that starts and ends with the same one, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        trail.append(name)
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                circle = visit(target, trail)
                if circle:
                    return circle
        trail.pop()
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            circle = visit(name, [])
            if circle:
                return circle
    return None


def package_copy(tmp_path):
    shutil.copytree(ROOT / PACKAGE, tmp_path / PACKAGE, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


# IMPORT CIRCLES

def test_package_imports_run_one_way():
    graph = import_graph(ROOT)
    assert len(graph) > 20
    assert find_circle(graph) is None


def test_passives_sit_below_the_cells_and_the_plan():
    graph = import_graph(ROOT)
    assert graph[f"{PACKAGE}.config"] == set()
    assert graph[f"{PACKAGE}.passives"] == {f"{PACKAGE}.config"}
    for name in ("reference", "shaper", "shaper_reference"):
        assert f"{PACKAGE}.plan" not in graph[f"{PACKAGE}.{name}"]


def test_planted_circle_is_found(tmp_path):
    copy = package_copy(tmp_path)
    assert PLANTED_CIRCLE.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PLANTED_CIRCLE)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"the planted circle no longer applies: {applied.stdout}{applied.stderr}"
    circle = find_circle(import_graph(copy))
    assert circle is not None
    assert {f"{PACKAGE}.passives", f"{PACKAGE}.plan"} <= set(circle)


@pytest.mark.parametrize("graph, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b"}, "b": {"b"}}, ["b", "b"]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, None),
])
def test_circle_search(graph, expected):
    assert find_circle(graph) == expected


def test_garbled_module_fails_the_walk(tmp_path):
    copy = package_copy(tmp_path)
    (copy / PACKAGE / "garbled.py").write_text("from . import (kit\n")
    with pytest.raises(SyntaxError):
        import_graph(copy)


def test_relative_import_above_the_package_fails_the_walk(tmp_path):
    copy = package_copy(tmp_path)
    (copy / PACKAGE / "outside.py").write_text("from .. import kit\n")
    with pytest.raises(ValueError, match="above the package"):
        import_graph(copy)


# EACH MODULE ALONE

@pytest.mark.parametrize("name", sorted(name for name in module_names(ROOT) if not name.endswith("__main__")))
def test_module_imports_alone_in_a_fresh_interpreter(name):
    run = subprocess.run([sys.executable, "-c", f"import {name}"], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=120)
    assert run.returncode == 0, run.stderr


def test_command_line_entry_imports_alone_in_a_fresh_interpreter():
    run = subprocess.run([sys.executable, "-m", PACKAGE, "--help"], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=120)
    assert run.returncode == 0, run.stderr
    assert "plan" in run.stdout
