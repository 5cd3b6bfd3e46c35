import json
import os
import sys

import pya

sys.path.insert(0, os.getcwd())

from huitile import cells, layout, routing, tiler  # noqa: E402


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


name = globals().get("cell")
if not name:
    sys.stderr.write("build_layout.py: give -rd cell=NAME\n")
    sys.exit(2)
out = globals().get("out") or f"build/gds/{name}.gds"
modules = globals().get("module")
try:
    plan = routing.route(tiler.tile(cells.describe(name, modules.split(",") if modules else None)))
except ValueError as error:
    # KLayout ends with status 0 on SystemExit with a message, so the status is set here
    sys.stderr.write(f"build_layout.py: {name}: {error}\n")
    sys.exit(1)
draw(plan, out)
report = os.path.join("build", "report", f"{name}.json")
os.makedirs(os.path.dirname(report), exist_ok=True)
with open(report, "w") as handle:
    json.dump(plan.report, handle, indent=1, sort_keys=True)
print(f"{out}: {plan.report['width_um']} x {plan.report['height_um']} um")
