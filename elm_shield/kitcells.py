import ast
import re
from pathlib import Path

# Both are spelt so that this file neither imports the kit's cells nor names
# their GDS, and so passes its own scan.
KIT_CELLS = ("ihp", "cells", "stdcells")
KIT_CELL_GDS = re.compile(r"sg13g2_stdcell\.gds", re.IGNORECASE)


def is_kit_cells(dotted):
    return tuple(dotted.split("."))[:len(KIT_CELLS)] == KIT_CELLS


def attribute_chain(node, bound):
    """The dotted module path of an attribute chain that starts at an imported name, else None."""
    attributes = []
    while isinstance(node, ast.Attribute):
        attributes.append(node.attr)
        node = node.value
    if not isinstance(node, ast.Name) or node.id not in bound:
        return None
    return ".".join([bound[node.id]] + attributes[::-1])


def kit_cell_uses(path):
    """(line, what) for each line of a Python file that imports the kit's cells or names their GDS."""
    text = Path(path).read_text(encoding="utf-8")
    found = {(number, "names the kit's cell GDS")
             for number, line in enumerate(text.splitlines(), 1) if KIT_CELL_GDS.search(line)}
    try:
        tree = ast.parse(text, filename=str(path))
    except SyntaxError as error:
        return sorted(found | {(error.lineno or 0, f"does not parse ({error.msg})")})
    imports = f"imports {'.'.join(KIT_CELLS)}"

    # IMPORT STATEMENTS
    bound = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if is_kit_cells(alias.name):
                    found.add((alias.lineno, imports))
                top = alias.name.split(".")[0]
                bound[alias.asname or top] = alias.name if alias.asname else top
        elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
            for alias in node.names:
                full = f"{node.module}.{alias.name}"
                if is_kit_cells(node.module) or is_kit_cells(full):
                    found.add((alias.lineno, imports))
                bound[alias.asname or alias.name] = full

    # IMPORTS BY NAME AND ATTRIBUTE
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, str) and is_kit_cells(node.value):
            found.add((node.lineno, imports))
        elif isinstance(node, ast.Attribute):
            dotted = attribute_chain(node, bound)
            if dotted and is_kit_cells(dotted):
                found.add((node.lineno, imports))
    return sorted(found)


def scan(paths):
    """One problem line for each use in any of the files."""
    return [f"{path}:{line}: {what}" for path in paths for line, what in kit_cell_uses(path)]
