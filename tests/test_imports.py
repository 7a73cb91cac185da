import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "evrac"
STUDIES = ("evrac.tlu", "evrac.macromodel", "evrac.datasheet", "evrac.handcheck")
LOWER = ("cells", "primitives", "tech.py", "draw.py", "params.py", "pcells.py", "template.py", "stdcell.py", "spice.py",
         "rst.py", "record.py")


def imported(node):
    if isinstance(node, ast.ImportFrom):
        return [node.module or ""] + [f"{node.module}.{alias.name}" for alias in node.names]
    return [alias.name for alias in node.names]


def imports(text):
    """(module, inside a function) for every import of an evrac module."""
    found = []

    def walk(node, inside):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                found.extend((name, inside) for name in imported(child) if name.split(".")[0] == "evrac")
            walk(child, inside or isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)))

    walk(ast.parse(text), False)
    return found


def modules():
    return sorted(path for path in PACKAGE.rglob("*.py") if "__pycache__" not in path.parts)


def test_reader_finds_an_import_inside_a_function():
    assert imports("import os\n\ndef f():\n    from evrac import tlu\n") == [("evrac", True), ("evrac.tlu", True)]
    assert imports("from evrac.tlu import bench\n") == [("evrac.tlu", False), ("evrac.tlu.bench", False)]


@pytest.mark.parametrize("path", modules(), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_no_module_imports_another_inside_a_function(path):
    if path.name == "__init__.py":
        return
    assert [name for name, inside in imports(path.read_text()) if inside] == []


@pytest.mark.parametrize("path", [path for path in modules() if path.relative_to(PACKAGE).parts[0] in LOWER],
                         ids=lambda path: str(path.relative_to(PACKAGE)))
def test_cells_primitives_and_the_base_import_no_study(path):
    assert [name for name, _ in imports(path.read_text()) if name.startswith(STUDIES)] == []
