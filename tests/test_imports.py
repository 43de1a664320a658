"""Package imports"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "prasize"
GROUPS = ("bench", "design", "gmid", "kits", "layout", "views")


def imported_groups(path: Path) -> set[str]:
    """The prasize subpackages that one module imports."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith("prasize."):
            names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("prasize."))
    return names


def package_graph(root: Path, groups: tuple[str, ...]) -> dict[str, set[str]]:
    """Each subpackage and the other subpackages its modules import."""
    graph = {}
    for group in groups:
        modules = sorted((root / group).rglob("*.py"))
        if not modules:
            raise FileNotFoundError(f"{root / group}: no modules")
        edges = set().union(*(imported_groups(path) for path in modules))
        graph[group] = (edges & set(groups)) - {group}
    return graph


def find_circle(graph: dict[str, set[str]]) -> list[str]:
    """One circle of imports as the names along it, or an empty list."""
    state = {}

    def visit(name: str, path: list[str]) -> list[str]:
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "done"
        return []

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return []


def test_subpackages_import_each_other_in_no_circle():
    graph = package_graph(PACKAGE, GROUPS)
    for name, edges in sorted(graph.items()):
        print(f"{name} imports {', '.join(sorted(edges)) or 'none'}")
    assert find_circle(graph) == []


@pytest.mark.parametrize("graph, circle", [
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"c": {"b"}, "b": {"a"}, "a": set()}, []),
    ({"a": {"b"}, "b": {"a"}, "c": {"a"}}, ["a", "b", "a"]),
], ids=["three", "chain", "chain reversed", "two with a tail"])
def test_a_circle_is_found_in_any_order(graph, circle):
    assert find_circle(graph) == circle


def test_planted_import_closes_a_circle(tmp_path):
    for group, text in (("design", "from prasize.views import render\n"),
                        ("views", "from prasize.design import size\n")):
        (tmp_path / group).mkdir()
        (tmp_path / group / "module.py").write_text(text)
    assert find_circle(package_graph(tmp_path, ("design", "views"))) == ["design", "views", "design"]


def test_missing_subpackage_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no modules"):
        package_graph(tmp_path, ("design",))


def test_garbled_module_fails(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "module.py").write_text("from prasize.views import (\n")
    with pytest.raises(SyntaxError):
        package_graph(tmp_path, ("design",))
