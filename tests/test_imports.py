"""Import circles"""

from pathlib import Path

import pytest

from importgraph import ImportGraphError, circles, edges

ROOT = Path(__file__).resolve().parents[1]


def write(root: Path, files: dict):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_the_package_has_no_import_circle():
    graph = edges(ROOT, "rutile")
    print(f"import graph: {len(graph)} modules, {sum(len(v) for v in graph.values())} imports")
    assert "rutile.errors" in graph and graph["rutile.errors"] == set()
    assert circles(graph) == []


def test_errors_module_imports_nothing():
    graph = edges(ROOT, "rutile")
    assert graph["rutile.errors"] == set()
    assert "rutile.build" not in graph["rutile.place"]


def test_a_circle_inside_a_function_is_found(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "",
                     "pkg/a.py": "from pkg.b import thing\n",
                     "pkg/b.py": "def thing():\n    from pkg import a\n    return a\n"})
    assert circles(edges(tmp_path, "pkg")) == [["pkg.a", "pkg.b"]]


def test_a_relative_circle_through_three_modules_is_found(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "",
                     "pkg/sub/__init__.py": "from .c import x\n",
                     "pkg/sub/c.py": "import pkg.d\nx = 1\n",
                     "pkg/d.py": "from pkg.sub import x\n"})
    assert circles(edges(tmp_path, "pkg")) == [["pkg.d", "pkg.sub", "pkg.sub.c"]]


def test_a_chain_is_no_circle(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "",
                     "pkg/a.py": "from pkg import b\n",
                     "pkg/b.py": "import os\nfrom pkg.c import y\n",
                     "pkg/c.py": "y = 2\n"})
    graph = edges(tmp_path, "pkg")
    assert graph["pkg.a"] == {"pkg.b"} and graph["pkg.b"] == {"pkg.c"}
    assert circles(graph) == []


def test_a_garbled_module_fails(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from pkg import (\n"})
    with pytest.raises(ImportGraphError, match="a.py"):
        edges(tmp_path, "pkg")


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(ImportGraphError, match="no modules"):
        edges(tmp_path, "pkg")
