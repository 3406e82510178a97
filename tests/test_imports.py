import ast

import pytest

from conftest import ROOT


def imported(path, package):
    """Modules of the package that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            if node.module == package:
                found |= {alias.name for alias in node.names}
            elif node.module.startswith(package + "."):
                found.add(node.module[len(package) + 1:].split(".")[0])
        elif isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith(package + "."):
                    found.add(alias.name[len(package) + 1:].split(".")[0])
    return found


def graph(folder, package):
    modules = {path.stem: path for path in folder.glob("*.py") if path.stem != "__init__"}
    return {name: sorted(imported(path, package) & modules.keys()) for name, path in modules.items()}


def circles(edges):
    """Every module that reaches itself, with the path that closes the loop."""
    found = []
    for start in sorted(edges):
        stack = [(start, [start])]
        seen = set()
        while stack:
            name, path = stack.pop()
            for other in edges.get(name, []):
                if other == start:
                    found.append(path + [start])
                    stack.clear()
                    break
                if other not in seen:
                    seen.add(other)
                    stack.append((other, path + [other]))
    return found


# CASES

def write(folder, files):
    package = folder / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("")
    for name, text in files.items():
        (package / f"{name}.py").write_text(text)
    return package


def test_circle_through_a_function_import_is_found(tmp_path):
    package = write(tmp_path, {"a": "from pkg import b\n",
                               "b": "import os\n\n\ndef f():\n    from pkg.c import g\n    return g\n",
                               "c": "import pkg.a\n\n\ndef g():\n    pass\n"})
    found = circles(graph(package, "pkg"))
    assert ["a", "b", "c", "a"] in found


def test_chain_without_a_circle_passes(tmp_path):
    package = write(tmp_path, {"a": "from pkg import b, c\n", "b": "from pkg.c import g\n", "c": "import json\n"})
    assert circles(graph(package, "pkg")) == []


def test_garbled_module_fails(tmp_path):
    package = write(tmp_path, {"a": "from pkg import (b\n"})
    with pytest.raises(SyntaxError):
        graph(package, "pkg")


# PROJECT TREE

def test_ota_modules_import_no_circle():
    edges = graph(ROOT / "tiles" / "ota", "tiles.ota")
    assert "plan" in edges["netlist"] and "plan" in edges["layout"]
    assert circles(edges) == []
