import os

import pya

from huitile import layout


def draw(plan, path):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(plan.name)
    index = {name: ly.layer(*gds) for name, gds in layout.LAYERS.items()}

    masters = {}
    for item in plan.pcells:
        key = (item["pcell"], tuple(sorted(item["params"].items())))
        if key not in masters:
            master = ly.create_cell(item["pcell"], "SG13_dev", dict(item["params"]))
            if master is None:
                raise RuntimeError(f"the kit's PCell library gave no {item['pcell']}")
            masters[key] = master
        master = masters[key]
        width = master.bbox().width()
        if item["flipped"]:
            trans = pya.Trans(pya.Trans.M90, item["x"] + width, item["y"])
        else:
            trans = pya.Trans(pya.Trans.R0, item["x"], item["y"])
        top.insert(pya.CellInstArray(master.cell_index(), trans))

    for layer, x1, y1, x2, y2 in plan.boxes:
        top.shapes(index[layer]).insert(pya.Box(x1, y1, x2, y2))
    for layer, outer, inner in plan.loops:
        ring = pya.Region(pya.Box(*outer)) - pya.Region(pya.Box(*inner))
        top.shapes(index[layer]).insert(ring)
    for layer, text, x, y in plan.labels:
        top.shapes(index[layer]).insert(pya.Text(text, x, y))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
