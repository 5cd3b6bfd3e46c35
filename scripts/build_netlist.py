import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from huitile import cells, netlister, tiler  # noqa: E402

parser = argparse.ArgumentParser(description="writes the SPICE subcircuit of a cell")
parser.add_argument("cell")
parser.add_argument("--out")
args = parser.parse_args()
out = args.out or f"build/netlist/{args.cell}.spice"
text = netlister.subckt(tiler.tile(cells.describe(args.cell)))
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
with open(out, "w") as handle:
    handle.write(text)
print(out)
