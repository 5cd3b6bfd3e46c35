import importlib

MODULES = ["blocks.ifamp"]


def registry():
    cells = {}
    for name in MODULES:
        cells.update(importlib.import_module(name).CELLS)
    return cells


def describe(name):
    cells = registry()
    if name not in cells:
        raise ValueError(f"no cell {name!r}; cells are {', '.join(sorted(cells))}")
    return cells[name]()
