"""The package's imports: no module of anysupply/ imports a module that imports it back (directly or round a
longer cycle), and no import stands inside a function without a comment on its line saying why."""
import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "anysupply"


def module_name(path: Path) -> str:
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path: Path) -> list[tuple[str, int, bool]]:
    """(module, line, inside a function) of each import of a module of the package in one file."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    tree = ast.parse(path.read_text())
    inside = {id(n) for f in ast.walk(tree) if isinstance(f, (ast.FunctionDef, ast.AsyncFunctionDef)) for n in ast.walk(f)}
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.rsplit(".", node.level - 1)[0] if node.level > 1 else package
                target = f"{base}.{node.module}" if node.module else base
            else:
                target = node.module or ""
            if target.split(".")[0] != "anysupply":
                continue
            for alias in node.names:  # `from . import x` names a module; `from .x import y` names the module x
                found.append((f"{target}.{alias.name}" if (PACKAGE.parent / f"{target}.{alias.name}".replace(".", "/")).with_suffix(".py").exists()
                              or (PACKAGE.parent / f"{target}.{alias.name}".replace(".", "/")).is_dir() else target,
                              node.lineno, id(node) in inside))
        elif isinstance(node, ast.Import):
            found += [(a.name, node.lineno, id(node) in inside) for a in node.names if a.name.split(".")[0] == "anysupply"]
    return found


def graph() -> dict[str, set[str]]:
    edges = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        edges.setdefault(module_name(path), set()).update(m for m, _, _ in imported(path))
    return edges


def cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Each cycle of the import graph, once, as the list of its modules."""
    found, state = [], {}

    def visit(node, stack):
        state[node] = "open"
        stack.append(node)
        for nxt in sorted(edges.get(node, ())):
            if state.get(nxt) == "open":
                found.append(stack[stack.index(nxt):] + [nxt])
            elif nxt not in state:
                visit(nxt, stack)
        stack.pop()
        state[node] = "done"

    for node in sorted(edges):
        if node not in state:
            visit(node, [])
    return found


def test_no_module_imports_one_that_imports_it_back():
    assert cycles(graph()) == []


def test_a_cycle_is_seen_in_either_order():
    assert cycles({"a": {"b"}, "b": {"a"}}) == [["a", "b", "a"]]
    assert cycles({"b": {"a"}, "a": {"b"}}) == [["a", "b", "a"]]
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == [["a", "b", "c", "a"]]
    assert cycles({"a": {"b"}, "b": set()}) == []


def test_every_import_inside_a_function_says_why():
    missing = []
    for path in sorted(PACKAGE.rglob("*.py")):
        lines = path.read_text().splitlines()
        tree = ast.parse("\n".join(lines))
        for function in (n for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))):
            for node in ast.walk(function):
                if isinstance(node, (ast.Import, ast.ImportFrom)) and "#" not in lines[node.lineno - 1]:
                    missing.append(f"{path.relative_to(PACKAGE.parent)}:{node.lineno}: {lines[node.lineno - 1].strip()}")
    assert missing == []
