# Imports of the layout-primitive package

import ast
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = ROOT / "src" / "sg13layout"
DRIVER = "adiabatic"


def imported_modules(path):
    """Every module that a Python file imports, with its line; relative imports beyond the package keep their dots."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            found.append((node.lineno, "." * node.level + (node.module or "")))
            if node.module is None or node.level > 1:
                found += [(node.lineno, "." * node.level + alias.name) for alias in node.names]
        elif isinstance(node, ast.Call) and isinstance(node.func, (ast.Name, ast.Attribute)):
            name = node.func.id if isinstance(node.func, ast.Name) else node.func.attr
            if name in ("import_module", "__import__") and node.args and isinstance(node.args[0], ast.Constant):
                found.append((node.lineno, str(node.args[0].value)))
    return found


def driver_imports(folder):
    """Every import of the driver package in the modules of a folder, as file:line: module."""
    modules = sorted(Path(folder).rglob("*.py"))
    if not modules:
        raise FileNotFoundError(f"no Python module under {folder}")
    found = []
    for path in modules:
        for line, module in imported_modules(path):
            # A relative import of two or more dots leaves sg13layout, so its first name is a top-level package
            name = module.lstrip(".") if module.startswith("..") else module
            if name.split(".")[0] == DRIVER:
                found.append(f"{path.relative_to(folder)}:{line}: {module}")
    return found


def test_primitives_do_not_import_the_driver():
    modules = sorted(PRIMITIVES.rglob("*.py"))
    print(f"read the imports of {len(modules)} modules under {PRIMITIVES.relative_to(ROOT)}")
    assert driver_imports(PRIMITIVES) == []


@pytest.mark.parametrize("line", [
    "from adiabatic import load_bank",
    "import adiabatic.load_bank as bank",
    "from adiabatic.load_bank import coefficients",
    "from ..adiabatic import load_bank",
    "from .. import adiabatic",
    "    import adiabatic",
    "bank = importlib.import_module('adiabatic.load_bank')",
])
def test_driver_import_in_a_copy_found(tmp_path, line):
    copy = tmp_path / "sg13layout"
    shutil.copytree(PRIMITIVES, copy, ignore=shutil.ignore_patterns("__pycache__"))
    module = copy / "cap_array.py"
    text = module.read_text()
    if line.startswith("    "):
        text += f"\n\ndef late():\n{line}\n"
    else:
        text = text.replace("import gdstk\n", f"import gdstk\n{line}\n", 1)
    module.write_text(text)
    found = driver_imports(copy)
    print(found)
    assert len(found) == 1
    assert found[0].startswith("cap_array.py:")


def test_similar_names_pass(tmp_path):
    (tmp_path / "module.py").write_text("import adiabatic_tools\nfrom .adiabatic import x\nfrom . import adiabatic\n")
    assert driver_imports(tmp_path) == []


def test_garbled_module_fails(tmp_path):
    (tmp_path / "module.py").write_text("from adiabatic import (\n")
    with pytest.raises(SyntaxError):
        driver_imports(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        driver_imports(tmp_path)
