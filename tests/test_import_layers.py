"""Imports run from the benches down"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# packages from the bottom up, each importing only those below it
LAYERS = ("spice", "channel", "model", "benches")


def bench_names(root=ROOT):
    """Bench modules, which a script can import bare once benches is on sys.path."""
    return {path.stem for path in (root / "benches").glob("*.py") if path.stem != "__init__"}


def imported(path):
    """Top-level names of every module that a file imports, at any depth of its code.

    A relative import counts as its own package, and import_module or
    __import__ with a literal name counts as that name. A file that does not
    parse raises SyntaxError.
    """
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                names.add(".")
            else:
                names.add(node.module.split(".")[0])
        elif isinstance(node, ast.Call):
            function = node.func
            called = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", None)
            if called in ("import_module", "__import__") and node.args:
                first = node.args[0]
                if isinstance(first, ast.Constant) and isinstance(first.value, str):
                    names.add(first.value.split(".")[0])
    return names


def upward(package, root=ROOT):
    """(file, name) for every import of a layer above package, or of a bench module by its bare name."""
    folder = root / package
    files = sorted(folder.rglob("*.py"))
    if not files:
        raise FileNotFoundError(f"no modules in {folder}")
    above = set(LAYERS[LAYERS.index(package) + 1:])
    forbidden = above | (bench_names(root) - {package})
    found = []
    for path in files:
        for name in sorted(imported(path) & forbidden):
            found.append((str(path.relative_to(root)), name))
    return found


@pytest.mark.parametrize("package", LAYERS[:-1])
def test_no_import_reaches_up(package):
    print(f"import layers: {package} imports nothing from the layers above it")
    assert upward(package) == []


# the scan itself

def small_tree(tmp_path, files):
    for name, text in {"benches/__init__.py": "", "benches/lane.py": "", "benches/far_end.py": "",
                       **files}.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


UPWARD = {
    "from benches import lane": "benches",
    "import benches.lane": "benches",
    "from benches.far_end import pwl": "benches",
    "def later():\n    from benches import lane\n": "benches",
    "import lane": "lane",
    "import far_end as source": "far_end",
    "import importlib\nimportlib.import_module('benches.lane')": "benches",
    "__import__('model')": "model",
    "from model import measure": "model",
}


@pytest.mark.parametrize("text, name", list(UPWARD.items()))
def test_scan_finds_an_upward_import(tmp_path, text, name):
    print(f"import layers: the scan finds {name} in {text.splitlines()[-1].strip()!r}")
    root = small_tree(tmp_path, {"spice/__init__.py": "", "spice/runner.py": "import os\n" + text + "\n"})
    assert upward("spice", root) == [("spice/runner.py", name)]


def test_scan_passes_imports_that_run_down(tmp_path):
    print("import layers: imports of lower layers, of the own package and relative ones pass")
    root = small_tree(tmp_path, {
        "spice/__init__.py": "", "channel/__init__.py": "",
        "model/__init__.py": "", "model/eye.py": "from model import measure\nfrom . import pulse\n",
        "model/pulse.py": "from channel import rlgc\nfrom spice import ngspice\nimport numpy\n",
    })
    assert upward("model", root) == []
    found = upward("channel", small_tree(tmp_path, {"channel/simulate.py": "from model import eye\n"}))
    assert found == [("channel/simulate.py", "model")]


def test_scan_of_a_garbled_or_missing_package_fails(tmp_path):
    root = small_tree(tmp_path, {"spice/__init__.py": "", "spice/runner.py": "from benches import (\n"})
    with pytest.raises(SyntaxError):
        upward("spice", root)
    with pytest.raises(FileNotFoundError):
        upward("channel", root)
