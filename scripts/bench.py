import os
import sys
import time

import pya

sys.path.insert(0, os.getcwd())

from huitile import netlister, routing, tiler  # noqa: E402
from huitile.draw import draw  # noqa: E402
from huitile.tiler import Array, Device  # noqa: E402
from huitile.units import nmos  # noqa: E402

ROWS = 8
out = "build/bench"
os.makedirs(out, exist_ok=True)
unit = nmos("2u", "0.13u", 2)
pattern = "/".join(("ABABABAB" if r % 2 == 0 else "BABABABA") for r in range(ROWS))
array = Array("bench_8x8", {"A": Device("MA", unit, "DA", "GA", "S"),
                            "B": Device("MB", unit, "DB", "GB", "S")},
              [pattern], "VSS", ["DA", "DB", "GA", "GB", "S", "VSS"])

# one PCell evaluation first, so neither timing pays the kit's first load
scratch = pya.Layout()
scratch.technology_name = "sg13g2"
scratch.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.13u", "ng": "1"})

# tiler, router, layout and netlist
start = time.perf_counter()
tiling = tiler.tile(array)
plan = routing.route(tiling)
draw(plan, f"{out}/tiled.gds")
netlister.write(tiling, f"{out}/tiled.spice")
tiled = time.perf_counter() - start

# the same 64 PCells placed bare on the tiler's pitch
start = time.perf_counter()
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bare_8x8")
for row in range(ROWS):
    for column in range(8):
        master = ly.create_cell("nmos", "SG13_dev", unit.pcell_params())
        trans = pya.Trans(pya.Trans.R0, column * (unit.width - unit.end_width), row * 10000)
        top.insert(pya.CellInstArray(master.cell_index(), trans))
ly.write(f"{out}/bare.gds")
bare = time.perf_counter() - start

placed = sum(1 for p in tiling.units() if not p.dummy)
print(f"tiled and netlisted {placed} units with {len(tiling.units()) - placed} dummies: {tiled:.3f} s")
print(f"placed {ROWS * 8} PCells bare: {bare:.3f} s")
print(f"ratio tiled / bare: {tiled / bare:.1f}")
