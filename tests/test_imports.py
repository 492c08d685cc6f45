# ----------------------------------------------------------------------------
# test_imports.py    imports run from benches to tb to model
# ----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOCAL = ("benches", "tb", "model", "channel", "flow", "simulate", "word_driver", "logic_cases")


def imported(path):
    """Top-level names of every module that a source file imports."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.add(node.module.split(".")[0])
    return names


def local_imports(folder):
    return {path.relative_to(ROOT).as_posix(): imported(path) & set(LOCAL)
            for path in sorted((ROOT / folder).rglob("*.py"))}


def test_the_model_imports_only_itself():
    found = local_imports("model")
    assert found
    assert {path: names for path, names in found.items() if names - {"model"}} == {}


def test_the_harness_imports_no_bench():
    found = local_imports("tb")
    assert found
    assert {path: names for path, names in found.items() if names & {"benches", "channel", "flow"}} == {}


def test_the_model_holds_no_bench_script():
    scripts = [path.name for path in (ROOT / "model").rglob("*.py") if "__main__" in path.read_text()]
    assert scripts == []


def test_a_bench_import_in_the_model_is_found(tmp_path):
    path = tmp_path / "planted.py"
    path.write_text("import numpy\nfrom benches import lane\nfrom model.bitmodel import figures\n")
    assert imported(path) == {"numpy", "benches", "model"}


def test_an_unreadable_source_fails(tmp_path):
    path = tmp_path / "broken.py"
    path.write_text("from benches import (\n")
    with pytest.raises(SyntaxError):
        imported(path)
