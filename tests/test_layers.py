# =============================================================================
# test_layers.py : no subpackage imports one above its own
# =============================================================================

import ast
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "inshape")

# what each subpackage may import
ALLOWED = {
    "core":       {"core"},
    "primitives": {"core", "primitives"},
    "checks":     {"core", "checks"},
    "sizing":     {"core", "primitives", "sizing"},
    "regulator":  {"core", "primitives", "sizing", "regulator"},
}


def imported_packages(source):
    """Subpackages of inshape named by the imports of one module's source."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            parts = node.module.split(".")
            if parts[0] == "inshape":
                if len(parts) > 1:
                    found.add(parts[1])
                else:
                    found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "inshape":
                    found.add(parts[1] if len(parts) > 1 else "inshape")
        elif isinstance(node, ast.Call) and getattr(node.func, "attr", "") == "import_module":
            argument = node.args[0] if node.args else None
            text = argument.value if isinstance(argument, ast.Constant) else ""
            if isinstance(argument, ast.JoinedStr):
                text = "".join(part.value for part in argument.values if isinstance(part, ast.Constant))
            parts = str(text).split(".")
            if parts[0] == "inshape" and len(parts) > 1:
                found.add(parts[1])
    return found


def upward(package, source):
    return sorted(imported_packages(source) - ALLOWED[package])


def modules():
    for package in sorted(ALLOWED):
        folder = os.path.join(ROOT, package)
        for name in sorted(os.listdir(folder)):
            if name.endswith(".py"):
                yield package, os.path.join(folder, name)


def test_every_module_is_in_a_known_subpackage():
    loose = sorted(name for name in os.listdir(ROOT) if name.endswith(".py"))
    assert loose == ["__init__.py", "build.py"]
    folders = sorted(name for name in os.listdir(ROOT)
                     if os.path.isdir(os.path.join(ROOT, name)) and not name.startswith("__"))
    assert folders == sorted(ALLOWED)


@pytest.mark.parametrize("package,path", list(modules()), ids=lambda item: os.path.basename(str(item)))
def test_no_import_from_above(package, path):
    with open(path) as stream:
        assert upward(package, stream.read()) == [], f"{path} imports from a subpackage above its own"


@pytest.mark.parametrize("source,expected", [
    ("from inshape.sizing import point\n",                        ["sizing"]),
    ("from inshape import regulator\n",                           ["regulator"]),
    ("import inshape.regulator.ldo\n",                            ["regulator"]),
    ("importlib.import_module(f'inshape.sizing.{name}')\n",       ["sizing"]),
    ("from inshape.core import rules\nfrom inshape.primitives import mos\n", []),
])
def test_upward_import_is_caught(source, expected):
    assert upward("primitives", source) == expected
