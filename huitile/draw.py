import os

import pya

from huitile import layout

ROTATION = {(False, False): pya.Trans.R0, (True, False): pya.Trans.M90,
            (False, True): pya.Trans.M0, (True, True): pya.Trans.R180}


def draw(plan, path):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    _cell(ly, plan, {}, {})
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)


def _cell(ly, plan, made, masters):
    """Draws a plan into a cell of its own, and each child plan once, as instances."""
    if plan.name in made:
        return made[plan.name]
    top = ly.create_cell(plan.name)
    made[plan.name] = top
    index = {name: ly.layer(*gds) for name, gds in layout.LAYERS.items()}

    for item in plan.pcells:
        key = (item["pcell"], tuple(sorted(item["params"].items())))
        if key not in masters:
            master = ly.create_cell(item["pcell"], "SG13_dev", dict(item["params"]))
            if master is None:
                raise RuntimeError(f"the kit's PCell library gave no {item['pcell']}")
            masters[key] = master
        master = masters[key]
        x = item["x"] + item["width"] if item["flipped"] else item["x"]
        y = item["y"] + item["height"] if item["mirrored"] else item["y"]
        trans = pya.Trans(ROTATION[item["flipped"], item["mirrored"]], x, y)
        top.insert(pya.CellInstArray(master.cell_index(), trans))

    for child, mirror, dx, dy, _ in plan.children:
        cell = _cell(ly, child, made, masters)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(ROTATION[mirror, False], dx, dy)))

    for layer, x1, y1, x2, y2 in plan.boxes:
        top.shapes(index[layer]).insert(pya.Box(x1, y1, x2, y2))
    for layer, outer, inner in plan.loops:
        ring = pya.Region(pya.Box(*outer)) - pya.Region(pya.Box(*inner))
        top.shapes(index[layer]).insert(ring)
    for layer, text, x, y in plan.labels:
        top.shapes(index[layer]).insert(pya.Text(text, x, y))
    return top
