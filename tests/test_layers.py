# =============================================================================
# tests/test_layers.py  subpackage order and import circles
# =============================================================================
import ast
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "faceff"

# step order of the method; a module imports only from its own step or one above it
STEPS   = ("library", "nets", "timing", "cases")
SHARED  = ("faceff.errors", "faceff.files", "faceff.figures", "faceff")
TOP     = ("faceff.cli", "faceff.__main__")


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path):
    """faceff modules that a file imports, wherever the import statement stands."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.startswith("faceff")}
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0 \
                and node.module.startswith("faceff"):
            # "from faceff.nets import spef" names the module faceff.nets.spef
            for alias in node.names:
                name = f"{node.module}.{alias.name}"
                found.add(name if module_path(name) is not None else node.module)
    return found


def module_path(name):
    base = ROOT.joinpath(*name.split("."))
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.is_file():
            return path
    return None


def graph(folder=PACKAGE):
    modules = {module_name(path): path for path in folder.rglob("*.py")}
    return {name: {item for item in imported(path) if item in modules and item != name}
            for name, path in modules.items()}


def step(name):
    """Index of a module's step, -1 for the shared helpers, len(STEPS) for the command line."""
    if name in TOP:
        return len(STEPS)
    if name in SHARED:
        return -1
    parts = name.split(".")
    if len(parts) < 2 or parts[1] not in STEPS:
        raise ValueError(f"{name} stands in no step of the package")
    return STEPS.index(parts[1])


def upward(edges):
    """Imports that reach a later step than the importer's."""
    return sorted((name, item) for name, targets in edges.items() for item in targets
                  if step(item) > step(name))


def circles(edges):
    """Every import circle, each as the sorted names of its modules (Tarjan)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(name):
        index[name] = low[name] = len(index)
        stack.append(name)
        on_stack.add(name)
        for item in sorted(edges.get(name, ())):
            if item not in index:
                visit(item)
                low[name] = min(low[name], low[item])
            elif item in on_stack:
                low[name] = min(low[name], index[item])
        if low[name] == index[name]:
            component = []
            while True:
                item = stack.pop()
                on_stack.discard(item)
                component.append(item)
                if item == name:
                    break
            if len(component) > 1:
                found.append(sorted(component))

    for name in sorted(edges):
        if name not in index:
            visit(name)
    return found


# -----------------------------------------------------------------------------
# The package
# -----------------------------------------------------------------------------
def test_every_module_stands_in_a_step():
    edges = graph()
    assert {name.split(".")[1] for name in edges if name.count(".") >= 1
            and name not in SHARED + TOP} == set(STEPS)
    for name in edges:
        step(name)


def test_no_import_runs_back_up_the_steps():
    assert upward(graph()) == []


def test_no_modules_import_each_other_in_a_circle():
    assert circles(graph()) == []


# -----------------------------------------------------------------------------
# The checks themselves
# -----------------------------------------------------------------------------
def write(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    write(tmp_path, {"faceff/__init__.py": "", "faceff/errors.py": "",
                     **{f"faceff/{name}/__init__.py": "" for name in STEPS}})
    return tmp_path


def test_import_from_a_later_step_is_found(tree):
    write(tree, {"faceff/nets/spef.py": "from faceff.timing import ceff\n",
                 "faceff/timing/ceff.py": "from faceff.errors import Error\n"})
    assert upward(graph(tree / "faceff")) == [("faceff.nets.spef", "faceff.timing.ceff")]


def test_lazy_import_inside_a_function_is_found(tree):
    write(tree, {"faceff/library/build.py": "def run():\n    import faceff.cases.drive\n",
                 "faceff/cases/drive.py": ""})
    assert upward(graph(tree / "faceff")) == [("faceff.library.build", "faceff.cases.drive")]


def test_import_of_an_earlier_step_and_of_the_helpers_passes(tree):
    write(tree, {"faceff/cases/drive.py": "from faceff.nets import spef\nfrom faceff import errors\n",
                 "faceff/nets/spef.py": ""})
    assert upward(graph(tree / "faceff")) == []


@pytest.mark.parametrize("order", [1, -1])
def test_circle_is_found_whichever_module_comes_first(tree, order):
    names = ["faceff/nets/netset.py", "faceff/nets/spef.py"][::order]
    write(tree, {names[0]: f"from faceff.nets import {Path(names[1]).stem}\n",
                 names[1]: f"from faceff.nets import {Path(names[0]).stem}\n"})
    assert circles(graph(tree / "faceff")) == [["faceff.nets.netset", "faceff.nets.spef"]]


def test_module_outside_the_steps_fails():
    with pytest.raises(ValueError, match="no step"):
        step("faceff.plots.figure")


def test_unreadable_module_fails(tree):
    write(tree, {"faceff/nets/spef.py": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        graph(tree / "faceff")
