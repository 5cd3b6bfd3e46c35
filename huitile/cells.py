import importlib

MODULES = ["blocks.ifamp", "blocks.sweep"]


def registry(modules=None):
    cells = {}
    for name in modules or MODULES:
        cells.update(importlib.import_module(name).CELLS)
    return cells


def describe(name, modules=None):
    cells = registry(modules)
    if name not in cells:
        raise ValueError(f"no cell {name!r}; cells are {', '.join(sorted(cells))}")
    return cells[name]()
