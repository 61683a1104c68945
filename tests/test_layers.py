import ast
from pathlib import Path

import pytest

PACKAGE = Path("arraysizer")
# The tool's layers from the bottom. The benches' scripts read sizing records and the datasheet
# reads their figures, so bench lies between sizing and views; the command line is on top.
LAYERS = {"netlist": 0, "stamps": 0, "kit": 1, "model": 2, "sizing": 3, "bench": 4, "views": 5, "layout": 6, "cli": 7,
          "__main__": 8}


def layer_of(parts):
    return LAYERS[parts[0]]


def imports(path, here=None):
    """The arraysizer modules that path imports, as parts under the package, function bodies included.
    here: the module's own parts under the package, by default from its path."""
    here = list(here or path.relative_to(PACKAGE).with_suffix("").parts)
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = here[:len(here) - node.level]
                module = base + (node.module.split(".") if node.module else [])
                targets = [module] if node.module else [module + [a.name] for a in node.names]
            elif node.module and node.module.split(".")[0] == "arraysizer":
                targets = [node.module.split(".")[1:]]
            else:
                continue
            found += [t for t in targets if t]
        elif isinstance(node, ast.Import):
            found += [a.name.split(".")[1:] for a in node.names if a.name.split(".")[0] == "arraysizer"]
    return found


MODULES = sorted(p for p in PACKAGE.rglob("*.py") if p.name != "__init__.py")


@pytest.mark.parametrize("path", MODULES, ids=[str(p) for p in MODULES])
def test_no_import_runs_up_the_layers(path):
    own = layer_of(path.relative_to(PACKAGE).with_suffix("").parts)
    for target in imports(path):
        assert layer_of(target) <= own, f"{path} imports arraysizer.{'.'.join(target)}"


def test_an_import_up_the_layers_is_found(tmp_path):
    module = tmp_path / "tables.py"
    module.write_text("def f():\n    from ..sizing.netlist import Cell\n    from . import runner\n")
    found = imports(module, ["kit", "tables"])
    assert found == [["sizing", "netlist"], ["kit", "runner"]]
    assert layer_of(found[0]) > layer_of(["kit", "tables"]) >= layer_of(found[1])


LINES_MAX = 400


@pytest.mark.parametrize("path", MODULES, ids=[str(p) for p in MODULES])
def test_no_module_passes_400_lines(path):
    lines = len(path.read_text().splitlines())
    assert lines <= LINES_MAX, f"{path}: {lines} lines"
