import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "layers"

# bottom up
LAYERS = ["reference", "models", "measurements", "benches", "reports"]


def modules(package):
    package = Path(package)
    if not (package / "__init__.py").is_file():
        raise FileNotFoundError(f"{package} is not a package")
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join((package.name,) + parts)] = path
    if len(found) < 2:
        raise ValueError(f"{package} holds no module")
    return found


def imported(name, path, known):
    """Package modules that one module imports, at any depth of its code."""
    tree = ast.parse(path.read_text(), filename=str(path))
    top = name.split(".")[0]
    is_package = path.name == "__init__.py"
    targets, unknown = set(), set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            wanted = [(alias.name, None) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                here = name.split(".") if is_package else name.split(".")[:-1]
                here = here[:len(here) - node.level + 1]
                base = ".".join(here + ([base] if base else []))
            wanted = [(base, alias.name) for alias in node.names]
        else:
            continue
        for module, member in wanted:
            if module.split(".")[0] != top:
                continue
            if member is not None and f"{module}.{member}" in known:
                targets.add(f"{module}.{member}")
            elif module in known and (member is None or known[module].name != "__init__.py"):
                targets.add(module)
            else:
                unknown.add(module if member is None else f"{module}.{member}")
    return targets, unknown


def graph(package):
    known = modules(package)
    edges, problems = {}, []
    for name, path in known.items():
        edges[name], unknown = imported(name, path, known)
        problems += [f"{name} imports {target}, which is not in the package" for target in sorted(unknown)]
    return edges, problems


def layer(name, layers):
    parts = name.split(".")
    return layers.index(parts[1]) if len(parts) > 1 and parts[1] in layers else None


def circles(edges):
    """Groups of modules that import each other, by Tarjan's strongly connected components."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1 or node in edges.get(node, ()):
                found.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return found


def problems(package, layers=LAYERS):
    edges, found = graph(package)
    top = Path(package).name
    for name in sorted(edges):
        if name != top and layer(name, layers) is None:
            found.append(f"{name} lies outside every layer")
        for target in sorted(edges[name]):
            if target == top:
                found.append(f"{name} imports the package root")
            elif None not in (layer(name, layers), layer(target, layers)) and \
                    layer(target, layers) > layer(name, layers):
                found.append(f"{name} imports {target} of a higher layer")
    found += [f"import circle: {' -> '.join(group)}" for group in circles(edges)]
    return found


def test_the_package_keeps_its_layers():
    assert problems(ROOT / "stofrac") == []


def test_every_layer_holds_modules_and_imports_are_seen_inside_functions():
    edges, _ = graph(ROOT / "stofrac")
    for name in LAYERS:
        assert any(module.startswith(f"stofrac.{name}.") for module in edges), name
    assert "stofrac.models.sequence" in edges["stofrac.benches.bench"]
    # fracspur reads the fit only inside read_fit
    assert "stofrac.models.fit" in edges["stofrac.models.fracspur"]


def test_a_circle_inside_a_function_is_caught():
    found = problems(CASES / "circle" / "fake")
    assert found == ["import circle: fake.models.first -> fake.models.second"]


def test_an_upward_import_is_caught_in_either_order():
    found = problems(CASES / "upward" / "fake")
    assert found == ["fake.models.low imports fake.benches.high of a higher layer"]
    assert problems(CASES / "upward" / "fake", list(reversed(LAYERS))) == [
        "fake.benches.top imports fake.models.base of a higher layer"]


def test_a_relative_import_and_a_stray_module_are_caught():
    found = problems(CASES / "stray" / "fake")
    assert found == ["fake.models.missing imports fake.models.gone, which is not in the package",
                     "fake.loose lies outside every layer",
                     "fake.models.relative imports fake.benches.high of a higher layer"]


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        problems(CASES / "garbled" / "fake")


def test_a_missing_or_empty_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        problems(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "__init__.py").write_text("")
    with pytest.raises(ValueError):
        problems(tmp_path / "empty")
