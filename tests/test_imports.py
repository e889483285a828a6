import ast
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCLE = ROOT / "tests" / "cases" / "circle"


def modules(folder, package):
    """Path of every module under `folder`, which is the package `package`, by its dotted name."""
    found = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join([package, *parts])] = path
    if not found:
        raise FileNotFoundError(f"{folder} holds no Python module")
    return found


def imported(name, path, node):
    """Dotted names of what an import statement of module `name` brings in."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    base = node.module or ""
    if node.level:
        package = name.split(".")
        if path.name != "__init__.py":
            package.pop()
        if node.level - 1 > len(package) - 1:
            raise ImportError(f"{path}:{node.lineno}: the relative import goes above the package")
        package = package[:len(package) - (node.level - 1)]
        base = ".".join(package + ([base] if base else []))
    return [f"{base}.{alias.name}" for alias in node.names]


def graph(folder, package):
    """Modules of the package that each module imports, at module level and inside functions alike. Each name
    imported stands for the deepest module of the package that its dotted name starts with, so the package's own
    __init__ counts only where nothing deeper is named."""
    found = modules(folder, package)
    edges = {}
    for name, path in found.items():
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for dotted in imported(name, path, node):
                parts = dotted.split(".")
                while parts and ".".join(parts) not in found:
                    parts.pop()
                if parts:
                    targets.add(".".join(parts))
        edges[name] = targets
    return edges


def circles(edges):
    """Every group of modules that import one another round a circle, each sorted, by Tarjan's algorithm."""
    index, low, stack, placed, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        placed.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in placed:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                placed.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1 or node in edges.get(node, ()):
                groups.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(groups)


def planted(tmp_path, second=None):
    folder = tmp_path / "circle"
    shutil.copytree(CIRCLE, folder)
    (folder / "__init__.py").write_text("")
    if second is not None:
        (folder / "second.py").write_text(second)
    return folder


def test_project_has_no_import_circle():
    edges = graph(ROOT / "wakrim", "wakrim")
    assert circles(edges) == []


def test_project_graph_holds_the_known_imports():
    edges = graph(ROOT / "wakrim", "wakrim")
    assert "wakrim.blocks.dac6_unit" in edges["wakrim.blocks.dac6_array"]
    assert "wakrim.sizing.drivers" in edges["wakrim.blocks.drivers"]
    assert "wakrim.tech" in edges["wakrim.layout"]
    assert not any(target.startswith("wakrim.blocks") for name, targets in edges.items()
                   if name.startswith("wakrim.sizing") for target in targets)


def test_planted_circle_fails(tmp_path):
    edges = graph(planted(tmp_path), "circle")
    assert edges["circle.first"] == {"circle.second"}
    assert edges["circle.second"] == {"circle.first"}
    assert circles(edges) == [["circle.first", "circle.second"]]


def test_circle_closed_inside_a_function_is_found(tmp_path):
    text = (CIRCLE / "second.py").read_text()
    cut = text[:text.index("\n\n\ndef twice")] + "\n"
    edges = graph(planted(tmp_path, cut), "circle")
    assert circles(edges) == []


def test_module_importing_itself_is_a_circle():
    assert circles({"a": {"a"}, "b": {"a"}}) == [["a"]]


@pytest.mark.parametrize("edges, found", [
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}, [["a", "b", "c"]]),
    ({"d": {"c"}, "c": {"d"}, "a": {"b"}, "b": {"a"}}, [["a", "b"], ["c", "d"]]),
    ({"a": {"b"}, "b": set()}, []),
])
def test_circles_in_a_small_graph(edges, found):
    assert circles(edges) == found


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no Python module"):
        graph(tmp_path / "absent", "absent")


def test_unparsed_module_fails(tmp_path):
    folder = planted(tmp_path, "def scaled(value:\n")
    with pytest.raises(SyntaxError):
        graph(folder, "circle")


def test_relative_import_above_the_package_fails(tmp_path):
    folder = planted(tmp_path, "from ... import first\n")
    with pytest.raises(ImportError, match="above the package"):
        graph(folder, "circle")
