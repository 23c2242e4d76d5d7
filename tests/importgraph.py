"""Import graph of a package"""

from __future__ import annotations

import ast
from pathlib import Path


class ImportGraphError(Exception):
    """A module of the package can't be read."""


def modules(root: Path, package: str) -> dict[str, Path]:
    """Every module of the package under root, by dotted name."""
    found = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    if not found:
        raise ImportGraphError(f"no modules under {root / package}")
    return found


def _target(name: str, known: dict) -> str | None:
    while name and name not in known:
        name = name.rpartition(".")[0]
    return name or None


def edges(root: Path, package: str) -> dict[str, set[str]]:
    """The package's modules that each module imports, at any depth of its code."""
    known = modules(root, package)
    graph = {name: set() for name in known}
    for name, path in known.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, UnicodeDecodeError) as error:
            raise ImportGraphError(f"{path}: {error}") from None
        here = name if path.name == "__init__.py" else name.rpartition(".")[0]
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                wanted = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    anchor = here.split(".")
                    anchor = anchor[:len(anchor) - node.level + 1]
                    base = ".".join(anchor + ([base] if base else []))
                wanted = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
            else:
                continue
            for target in {_target(wanted_name, known) for wanted_name in wanted}:
                if target and target != name:
                    graph[name].add(target)
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Groups of modules that import each other, each sorted, by Tarjan's strongly connected components."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for follow in sorted(graph.get(node, ())):
            if follow not in index:
                visit(follow)
                low[node] = min(low[node], low[follow])
            elif follow in on_stack:
                low[node] = min(low[node], index[follow])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(groups)
