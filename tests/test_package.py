import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "boa_phase"
# the subpackages from the bottom up; a module imports only from its own subpackage or one below
LAYERS = ("network", "sg13g2", "search", "qaf", "commands", "studies", "cli")


def layer(path):
    parts = path.relative_to(PACKAGE).parts
    return "cli" if parts == ("cli.py",) else parts[0]


def imports(path):
    """(line, subpackage or None, module name) of every import of the package in a file."""
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            pytest.fail("%s:%d: a relative import" % (path, node.lineno))
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "boa_phase":
            parts = node.module.split(".")
            if len(parts) == 1:
                for alias in node.names:
                    found.append((node.lineno, alias.name, None))
            else:
                module = parts[2] if len(parts) > 2 else None
                for alias in node.names:
                    found.append((node.lineno, parts[1], module or alias.name))
    return found


def modules():
    return sorted(path for path in PACKAGE.rglob("*.py") if path.name != "__init__.py")


def test_every_module_lies_in_a_named_layer():
    assert {layer(path) for path in modules()} <= set(LAYERS)


def test_every_import_goes_down_or_stays_in_its_subpackage():
    wrong = []
    for path in modules():
        own = LAYERS.index(layer(path))
        for line, target, _ in imports(path):
            if target not in LAYERS:
                wrong.append("%s:%d imports boa_phase.%s, no layer" % (path.name, line, target))
            elif LAYERS.index(target) > own:
                wrong.append("%s:%d imports from %s, above %s" % (path.name, line, target, layer(path)))
    assert not wrong, wrong


def test_no_module_imports_itself_round_a_circle():
    graph = {}
    for path in modules():
        name = "%s.%s" % (layer(path), path.stem) if layer(path) != "cli" else "cli"
        graph[name] = {"%s.%s" % (target, module) for _, target, module in imports(path)
                       if target != "cli" and module}
    state = {}

    def visit(node, trail):
        if state.get(node) == "open":
            pytest.fail("an import circle: %s" % " -> ".join(trail + [node]))
        if state.get(node) == "done":
            return
        state[node] = "open"
        for other in sorted(graph.get(node, ())):
            visit(other, trail + [node])
        state[node] = "done"

    for node in sorted(graph):
        visit(node, [])


def test_a_planted_circle_is_found(tmp_path, monkeypatch):
    # two modules of one subpackage that import each other
    fake = tmp_path / "boa_phase"
    (fake / "network").mkdir(parents=True)
    (fake / "network" / "one.py").write_text("from boa_phase.network import two\n")
    (fake / "network" / "two.py").write_text("from boa_phase.network import one\n")
    monkeypatch.setattr(__import__(__name__), "PACKAGE", fake)
    with pytest.raises(pytest.fail.Exception, match="import circle"):
        test_no_module_imports_itself_round_a_circle()


def test_an_upward_import_is_found(tmp_path, monkeypatch):
    fake = tmp_path / "boa_phase"
    (fake / "network").mkdir(parents=True)
    (fake / "network" / "one.py").write_text("from boa_phase.studies import study\n")
    monkeypatch.setattr(__import__(__name__), "PACKAGE", fake)
    with pytest.raises(AssertionError, match="above network"):
        test_every_import_goes_down_or_stays_in_its_subpackage()
